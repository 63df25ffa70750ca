import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent / "tb_reset.sv"
SUMMARY = re.compile(r"^reset samples (\d+) en_low (\d+) test_en (\d+) unknown (\d+)$")


class ResetError(Exception):
    pass


def read_summary(text):
    """Samples, samples with en low or test_en high, and unknown samples from the testbench's log."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ResetError(f"{len(found)} summary lines in the log, expected 1")
    samples, en_low, test_en, unknown = (int(value) for value in found[0].groups())
    if samples == 0 or en_low == 0 or test_en == 0:
        raise ResetError(f"{samples} samples, {en_low} with en low, {test_en} with test_en high: "
                         "nothing was checked")
    if max(unknown, en_low, test_en) > samples:
        raise ResetError("more unknown, en-low or test_en samples than samples")
    return {"unknown_outputs": unknown, "samples": samples, "samples_en_low": en_low,
            "samples_test_en": test_en}


def run(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    for source in sources:
        if not Path(source).is_file():
            raise ResetError(f"{source} is missing")

    Path(folder).mkdir(parents=True, exist_ok=True)
    image = Path(folder) / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(image),
                               str(BENCH), *map(str, sources)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
    log = simulated.stdout + simulated.stderr
    (Path(folder) / "tb_reset.log").write_text(log)
    if simulated.returncode != 0:
        raise ResetError(f"vvp failed with status {simulated.returncode}:\n{log}")
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return read_summary(log)


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/reset"))
    sources = arguments or ["rtl/kosvel_ctrl.sv"]
    try:
        figures = run(folder, sources)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
