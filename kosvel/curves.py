import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kosvel.measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "#1d3557", "slow_cold": "#2a9d8f", "fast_hot": "#e63946"}
TARGET_GHZ = 2.44
SIZE = (5.2, 3.4)
DPI = 110


class CurveError(Exception):
    pass


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from error
    if not rows:
        raise CurveError(f"{path}: no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in columns}
    except (TypeError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# FREQUENCY AGAINST BANK CODE

def frequency_curve(sweep, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model = read_table(sweep / f"{corner}_bank.csv", ["bank_code", "freq_ghz"])
        points = read_table(sweep / f"{corner}_points.csv", ["bank_code", "transistor_ghz"])
        axes.plot(model["bank_code"], model["freq_ghz"], color=COLOURS[corner], label=f"{corner} model")
        axes.plot(points["bank_code"], points["transistor_ghz"], "o", color=COLOURS[corner], mfc="none",
                  label=f"{corner} transistors")
    axes.axhline(TARGET_GHZ, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency at tail code 4", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, target)


# AMPLITUDE AGAINST TAIL CODE

def amplitude_curve(sweep, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model = read_table(sweep / f"{corner}_tail.csv", ["tail_code", "amp_vpp"])
        axes.plot(model["tail_code"], model["amp_vpp"], "-o", ms=3, color=COLOURS[corner], label=corner)
    axes.axhspan(0.6, 0.9, color="grey", alpha=0.12, lw=0)
    axes.set_xlabel("tail code")
    axes.set_ylabel("tank amplitude (Vpp, differential)")
    axes.set_title("Amplitude against tail code (model)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, target)


# START-UP

def startup_curve(wave_path, target, stop_ns=40.0):
    try:
        wave = read_wrdata(wave_path)
    except MeasureError as error:
        raise CurveError(str(error)) from error
    for name in ("v(outp)", "v(outn)"):
        if name not in wave:
            raise CurveError(f"{wave_path}: no column {name}")
    time_ns = wave["time"] * 1e9
    keep = time_ns <= stop_ns
    differential = wave["v(outp)"][keep] - wave["v(outn)"][keep]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_ns[keep], differential, lw=0.5, color=COLOURS["typical"])
    axes.set_xlabel("time after the enable edge (ns)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title("Start-up at the trimmed codes, typical", fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from recorded runs")
    parser.add_argument("--sweep", type=Path, default=Path("build/model_sweep"))
    parser.add_argument("--startup", type=Path,
                        default=Path("build/signoff/kosvel/spec/trim/typical/verify.txt"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    try:
        frequency_curve(options.sweep, options.out / "curve_frequency.png")
        amplitude_curve(options.sweep, options.out / "curve_amplitude.png")
        startup_curve(options.startup, options.out / "curve_startup.png")
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
