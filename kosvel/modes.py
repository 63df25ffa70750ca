import os
import sys
from pathlib import Path

from kosvel.measure import MeasureError
from kosvel.trim import SimulationError, run_verify

# Strongest pair and least bank capacitance, where a common-mode mode has the most gain.
CASES = [(0, 7), (31, 7)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = None
    try:
        for bank, tail in CASES:
            figures = run_verify(folder, bank, tail, vdd, name=f"modes_b{bank}_t{tail}")
            print(f"spur_dbc_b{bank}_t{tail} = {figures['spur_dbc']:.6g}")
            print(f"spur_ghz_b{bank}_t{tail} = {figures['spur_ghz']:.6g}")
            worst = figures["spur_dbc"] if worst is None else max(worst, figures["spur_dbc"])
    except (SimulationError, MeasureError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    print(f"spur_dbc = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
