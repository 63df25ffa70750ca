import os
import sys
from pathlib import Path

import numpy as np

from kosvel.measure import MeasureError
from kosvel.noise import TRIMMED
from kosvel.power import RewriteError, split_supply
from kosvel.trim import SimulationError, deck_head, direct_code_lines, operating_point_failed, run_ngspice

# The tail reference's amplifier (XPA, XPB) holds f at ns through XM2, XPAD and XPF.
# The loop is opened at XPB's gate. A large inductor keeps it closed at DC, and the test
# signal reaches the gate through a large capacitor. f then lacks XPB's gate, about
# 0.14 pF against some 5 kohm, a pole near 200 MHz, far above the crossing.
OPENED_NODE = "f"
OPENED_INSTANCE = "XPB"
PROBE = "Vprobe_loop f_loop f 0"
OPENING = ["Lopen f_loop f 1g", "Copen f_loop inject 1", "Vinject inject 0 dc 0 ac 1"]
BIAS = "xdut.xin.xbias"


# DECK

def opened_bias(netlist):
    """kosvel_bias with the loop opened at XPB's gate for AC and closed for DC."""
    text = split_supply(netlist, "kosvel_bias", {OPENED_INSTANCE: "loop"}, supply=OPENED_NODE, port=False)
    probe = f"* SUPPLY PROBES\n{PROBE}\n"
    if text.count(probe) != 1:
        raise RewriteError(f"no line '{PROBE}' in the opened bias")
    return text.replace(probe, "\n".join(["* LOOP OPENING", *OPENING]) + "\n")


def loop_deck(bank, tail, copy, wave):
    """The macro in its fixture, en high at fixed codes, with the opened bias ahead of the cells.

    ngspice keeps the first definition of a subcircuit, so the copy replaces the cell's own.
    """
    head = deck_head(f"Kosvel tail reference loop, bank {bank}, tail {tail}", bank).splitlines()
    netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    if head.count(netlist) != 1:
        raise RewriteError("the deck does not include the cells once")
    head.insert(head.index(netlist), f'.include "{copy}"')
    return "\n".join(head) + f"""
Ven enx 0 {{vdd}}
{direct_code_lines(tail)}
.control
ac dec 50 1k 1g
let loop = -v({BIAS}.{OPENED_NODE})/v({BIAS}.f_loop)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} loop_re loop_im
.endc
.end
"""


# FIGURES

def read_loop(path):
    """Frequency and complex loop gain from the deck's wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0].split() != ["frequency", "loop_re", "loop_im"]:
        raise MeasureError(f"{path}: header is not 'frequency loop_re loop_im'")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise MeasureError(f"{path}: need at least 2 rows of 3 fields")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: NaN or inf")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def stability(freq, loop):
    """Low-frequency gain, unity-gain frequency and phase margin of a loop gain that falls through 1 once.

    The phase is unwrapped from the lowest frequency, where a loop with negative feedback sits near 0.
    """
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} degrees at {freq[0]:.3g} Hz; the feedback is not negative")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain {gain_db[0]:.1f} dB at {freq[0]:.3g} Hz is not above 1")
    below = np.flatnonzero(gain_db <= 0)
    if below.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    if np.any(gain_db[below[0]:] > 0):
        raise MeasureError("loop gain rises through 1 again")
    index = below[0]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    log_unity = np.log10(freq[index - 1]) + share * (np.log10(freq[index]) - np.log10(freq[index - 1]))
    phase_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return {"dc_gain_db": float(gain_db[0]), "unity_mhz": float(10 ** log_unity / 1e6),
            "phase_margin_deg": float(180 + phase_unity)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        if corner not in TRIMMED:
            raise MeasureError(f"no trimmed codes held for corner {corner}")
        bank, tail = TRIMMED[corner]
        copy = folder / "kosvel_bias_opened.spice"
        copy.write_text(opened_bias(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
        deck = loop_deck(bank, tail, copy, "loop.txt")
        if operating_point_failed(run_ngspice("reference_loop", deck, folder), deck):
            raise MeasureError("the operating point failed, see reference_loop.log")
        figures = stability(*read_loop(folder / "loop.txt"))
    except (MeasureError, RewriteError, SimulationError) as error:
        print(f"reference_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
