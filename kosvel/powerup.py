import os
import sys
from pathlib import Path

import numpy as np

from kosvel.measure import MeasureError, amplitude_vpp, crossings, cycle_vpp, settled_amplitude_vpp
from kosvel.noise import TRIMMED
from kosvel.power import RewriteError, probed_deck, split_supply
from kosvel.trim import (CLOCK_PERIOD, COSIM, ROOT, SimulationError, check_code0, child_cpu, code_at, deck_head,
                         differential, level_at, progress, run_trim_deck, searching_controller_lines, seed_source)

# SUPPLY RAMP
# vdd, the bench supply and the iref source rise together from 0 V, and en with them.
RAMP = 20e-9
VDD_LOW = 1.08  # the supply range's lower end, from which the waits are counted

# Least wait from vdd reaching 1.08 V to the release of rst_n, as the datasheet states it
RELEASE_WAIT = 1.0e-6

# The run goes on past the decision on code 7, about 950 ns after the release,
# so that every search ends inside it and the end window sits on a settled tail.
SEARCH_SPAN = 1.05e-6
END_WINDOW = 20e-9  # 48 cycles at 2.4 GHz
# After the release code 0 holds until the first decision, about 290 ns later.
CODE0_WINDOW = (150e-9, 270e-9)
CURRENT_BIN = 5e-9  # the reference current is averaged over bins, which hides the carrier's ripple

PROBE = "i(v.xdut.xin.vprobe_reference)"
SAVED = "v(outp) v(outn) v(flag) v(done) v(fail) v(tail2) v(tail1) v(tail0)"


# DECK

def ramped_fixture(text):
    """benches/fixture.spice with its supplies and iref source rising from 0 V over RAMP."""
    replacements = {
        "Vsup sup 0 {vdd}": f"Vsup sup 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
        "Vbench supb 0 {vdd}": f"Vbench supb 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
        "Iref vddb iref 25u": f"Iref vddb iref pwl(0 0 {RAMP:.6g} 25u)",
    }
    lines = text.splitlines()
    for old, new in replacements.items():
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise RewriteError(f"{len(found)} lines '{old}' in the fixture, need 1")
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


def probed_reference():
    """kosvel_inner with a 0 V probe between the bias block's tail output and the core."""
    text = (ROOT / "circuits" / "kosvel.spice").read_text()
    return split_supply(text, "kosvel_inner", {"XBIAS": "reference"}, supply="itail")


def power_up_deck(bank, wave, release, stop, fixture):
    return deck_head(f"Kosvel power-up search, bank {bank}", bank, fixture=fixture) + f"""
* en rises with the supply, and the search reset is released at {release * 1e9:.0f} ns
Ven enx 0 pwl(0 0 {RAMP:.6g} {{vdd}})
Vck clkx 0 pulse(0 {{vdd}} 5n 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
* 1 mV of charge once the supply is up
{seed_source("Iseed", [RAMP], 1)}

* LOGIC
Vrstn rst_n 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {{vdd}})
{searching_controller_lines()}

.control
* The search run's reltol of 1e-3 stops on a too small time step as the tail
* reference starts, about 50 ns in, so this run takes the verify run's 1e-4.
option method=trap reltol=1e-4
save {SAVED}
tran 10p {stop:.6g} 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} {SAVED}
.endc
.end
"""


# FIGURES

def binned(t, values, width):
    """Mean of values over consecutive bins of the given width, at the bins' mid times."""
    edges = np.arange(t[0], t[-1] - width / 2, width)
    means = []
    for start in edges:
        inside = (t >= start) & (t <= start + width)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than 2 samples in the bin at {start}")
        means.append(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return edges + width / 2, np.array(means)


def settling(t, current, origin, final):
    """Times after origin at which current first reaches 90% of final and after which it stays within
    10% and 2% of it, and its largest value over final."""
    figures = {"reference_peak_ratio": float(current.max() / final)}
    reached = np.flatnonzero(current >= 0.9 * final)
    if reached.size == 0:
        raise MeasureError("the reference never reaches 90% of its final current")
    figures["reference_90_ns"] = (t[reached[0]] - origin) * 1e9
    for tolerance in (0.10, 0.02):
        settled = within_from(t, current, final, tolerance)
        figures[f"reference_within_{round(tolerance * 100)}pct_ns"] = (settled - origin) * 1e9
    return figures


def within_from(t, values, target, tolerance):
    """First time from which values stay within tolerance of target to the end."""
    outside = np.flatnonzero(np.abs(values - target) > tolerance * target)
    if outside.size and outside[-1] == len(t) - 1:
        raise MeasureError(f"not within {tolerance:.0%} of {target:.4g} at the end")
    return t[outside[-1] + 1] if outside.size else t[0]


def power_up_figures(wave, release, vdd, settled=True):
    t = wave["time"]
    stop = t[-1]
    origin = RAMP * VDD_LOW / vdd
    figures = {"vdd_low_ns": origin * 1e9, "release_ns": release * 1e9,
               "release_wait_ns": (release - origin) * 1e9}

    # search
    done = level_at(wave, "v(done)", stop, vdd)
    failed = level_at(wave, "v(fail)", stop, vdd)
    figures.update({"done": int(done), "fail": int(failed), "tail_code": code_at(wave, len(t) - 1, vdd),
                    "flag_at_end": int(level_at(wave, "v(flag)", stop, vdd))})
    rise = crossings(t, wave["v(done)"] - vdd / 2, 0.0, "rising")
    if done and rise.size:
        figures["search_ns"] = rise[0] * 1e9

    # amplitude at code 0, held from the ramp until the first decision
    start, stop0 = release + CODE0_WINDOW[0], release + CODE0_WINDOW[1]
    check_code0(wave, start, stop0, vdd)
    # After the stated wait the tail has settled before the first decision, and the time from
    # which code 0 stays within 10% of that amplitude bounds the en edge. An earlier release
    # decides on a moving amplitude, which is read as it is.
    signal = differential(wave)
    if settled:
        code0 = settled_amplitude_vpp(t, signal, start, stop0)
        mid, vpp = cycle_vpp(t, signal, RAMP, stop0)
        figures["code0_within_10pct_ns"] = (within_from(mid, vpp, code0, 0.10) - origin) * 1e9
    else:
        code0 = amplitude_vpp(t, signal, start, stop0)
    figures["amp_code0_vpp"] = code0

    # amplitude at the searched code, on the settled tail
    figures["amp_vpp"] = settled_amplitude_vpp(t, signal, stop - END_WINDOW, stop)

    # tail reference current, positive into the core
    if PROBE not in wave:
        raise MeasureError(f"no {PROBE} in the waveform")
    mid, current = binned(t, wave[PROBE], CURRENT_BIN)
    final = current[-1]
    if not final > 0:
        raise MeasureError(f"final reference current {final:.4g} A is not positive")
    figures["reference_final_ua"] = final * 1e6
    figures.update(settling(mid, current, origin, final))
    return figures


def power_up(folder, corner, vdd, release, settled):
    if corner not in TRIMMED:
        raise MeasureError(f"no trimmed bank code held for corner {corner}")
    bank = TRIMMED[corner][0]
    fixture = folder / "fixture_ramped.spice"
    fixture.write_text(ramped_fixture((ROOT / "benches" / "fixture.spice").read_text()))
    copy = folder / "kosvel_probed.spice"
    copy.write_text(probed_reference())

    stop = release + SEARCH_SPAN
    progress(f"power-up search at bank {bank}, rst_n released at {release * 1e9:.0f} ns, {stop * 1e9:.0f} ns run")
    deck = probed_deck(power_up_deck(bank, "power_up.txt", release, stop, fixture), copy, {"reference": PROBE})
    wave, _ = run_trim_deck("power_up", deck, folder, "power_up")
    figures = {"bank_code": bank}
    figures.update(power_up_figures(wave, release, vdd, settled))
    return figures


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not COSIM.is_file():
        print(f"power_up: {COSIM} is missing; run make first", file=sys.stderr)
        return 1
    if arguments and (len(arguments) != 2 or arguments[0] != "--release-ns"):
        print(f"power_up: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1
    # default release: the stated wait after vdd reaches 1.08 V
    release = float(arguments[1]) * 1e-9 if arguments else RAMP * VDD_LOW / vdd + RELEASE_WAIT
    try:
        figures = power_up(folder, corner, vdd, release, settled=not arguments)
    except (SimulationError, MeasureError, RewriteError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
