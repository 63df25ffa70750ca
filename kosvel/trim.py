import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from kosvel.measure import (MeasureError, amplitude_vpp, bracket_bank_code, confirm_condition, crossings,
                            envelope_ripple_pct, frequency, read_wrdata, settle_time, settled_amplitude_vpp,
                            smallest_envelope, spur_dbc, worst)

TARGET_HZ = 2.44e9
CLOCK_PERIOD = 31.25e-9
VTHR = 0.128

# Search run: the enable drops at the search end, stays low for 60 ns and rises
# again with the controller holding the code. The short schedule fits searches
# that end by code 2 (done about 475 ns after en), the long one the decision on
# code 7 at about 940 ns. The long run follows only where the short one ended
# without done, because the search run is most of the trim's cost.
# The restart settles in under 10 ns, so 60 ns after the re-enable leaves the
# 40 cycles that settle_time takes as the final amplitude.
SCHEDULES = ((0.54e-6, 0.60e-6, 0.66e-6), (1.02e-6, 1.08e-6, 1.14e-6))  # end, re-enable, stop
LO_WINDOW = (5e-9, 25e-9)  # after done

# The search reads the carrier 3.4 MHz low at its loose tolerance (typical).
SEARCH_FREQ_LOW_HZ = 3.4e6

# Code 0 holds from t = 0 until the first decision, about 290 ns after en.
CODE0_WINDOW = (150e-9, 270e-9)

# Frequency and verify runs
FIXED_STOP = 28e-9
FIXED_WINDOW = (8e-9, 28e-9)
VERIFY_STOP = 120e-9
VERIFY_WINDOW = (40e-9, 120e-9)
DISABLED_STOP = 5e-9
DISABLED_WINDOW = (2e-9, 5e-9)

# Bank runs start at typical's code at tail code 4 and jump by the mean step of the span.
BANK_START = 10
BANK_STEP_HZ = 9e6

# Held reads: the searched codes at the four corners of temperature and supply,
# each from an .ic at the landed amplitude. From 10 ns on, the amplitude stays
# within 1 mV of a window 43 ns in (typical, bank 11, tail 2, all four cases).
HELD_CONDITIONS = ((0, 1.08), (0, 1.32), (85, 1.08), (85, 1.32))  # C, V
# The read starts from the landed amplitude as charge on the tank, so that the coils
# carry no current. The tail's gate line still rises about 30 mV with a time constant
# near 6 ns as the oscillation settles (fast_hot, 85 C, 1.08 V), so the window opens
# at 20 ns, where its two halves agree within 0.4%.
HELD_WINDOW = (20e-9, 37.5e-9)  # at least 40 whole cycles down to 2.40 GHz
# Held reads take half the CPU at reltol 1e-3 and a 4 ps step. Beside the verify
# run's 1e-4 and 2 ps they read the amplitude within 0.1 mV and the frequency
# 0.56 MHz low (typical, bank 11, tail 2, 40 ns runs).
HELD_RELTOL = "1e-3"
HELD_STEP = "4p"

ROOT = Path.cwd()
COSIM = ROOT / "build" / "cosim" / "kosvel_ctrl_cosim.vvp"


class SimulationError(Exception):
    pass


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


# DECKS

def deck_head(title, bank, header=None, fixture=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    fixture = fixture or ROOT / "benches" / "fixture.spice"
    netlist = os.environ["SIGNOFF_NETLIST"]
    coupling = os.environ.get("SIGNOFF_TANK_K")
    sweep = f".param tank_k={float(coupling)}\n" if coupling else ""
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/kosvel_oscillator.spice"
.include "{ROOT}/circuits/kosvel.spice"
.param bank={bank} vthr={VTHR}
{sweep}.include "{fixture}"
"""


# A start-up run raises en at t = 0. A frequency run keeps en high through the
# operating point, because a kick given to an unbiased pair dies before the tail is up.
ENABLE = {"start": "pwl(0 0 100p {vdd})", "high": "{vdd}", "low": "0"}

# 1 mV across the 1.68 pF that tunes the 2.5 nH tank coil with its leads to 2.44 GHz.
# Right after the pulse the differential reads about 1.2 mV, because the gate paths
# take their share of the charge only once their coils conduct.
SEED_CHARGE_PER_MV = 1.68e-15
SEED_PULSE = 10e-12  # a fortieth of a period, so the tank hardly moves during it
SEED_EDGE = 2e-12


def seed_source(name, times, seed_mv):
    """Current pulses into outp and out of outn that each leave seed_mv on the tank.

    Charge put on the tank in 10 ps leaves the coils with no current to speak
    of, where an .ic on outp and outn would start them with the DC current of
    the seed's voltage across the coil's resistance.
    """
    current = seed_mv * SEED_CHARGE_PER_MV / SEED_PULSE
    points = ["0 0"]
    for time in times:
        rise = time + SEED_EDGE
        fall = rise + SEED_PULSE
        points.append(f"{rise:.6g} 0 {rise + SEED_EDGE:.6g} {current:.6g} {fall:.6g} {current:.6g} "
                      f"{fall + SEED_EDGE:.6g} 0")
    return f"{name} outn outp pwl({' '.join(points)})"


def forced_code_lines(tail):
    """The controller holding tail through its test input, as the production trim drives it."""
    bits = [(tail >> index) & 1 for index in (2, 1, 0)]
    return f"""* LOGIC
* test_en forces the tail code with the clock idle. d_cosim starts after the
* operating point, so the code reaches the tail pins about 0.1 ns after t = 0.
Vck clkx 0 0
Vrstn rst_n 0 {{vdd}}
Vtest test_en 0 {{vdd}}
Vtt2 test_tail2 0 {{vdd*{bits[0]}}}
Vtt1 test_tail1 0 {{vdd*{bits[1]}}}
Vtt0 test_tail0 0 {{vdd*{bits[2]}}}
{controller_lines(COSIM, "tail2x tail1x tail0x")}
Cdone done 0 2f
Cfail fail 0 2f
"""


def direct_code_lines(tail):
    bits = [(tail >> index) & 1 for index in (2, 1, 0)]
    return f"""* the clock is idle
Vck clkx 0 0
Vt2 tail2x 0 {{vdd*{bits[0]}}}
Vt1 tail1x 0 {{vdd*{bits[1]}}}
Vt0 tail0x 0 {{vdd*{bits[2]}}}
"""


def fixed_deck(bank, tail, stop, step, seed_mv, wave, enable="start", forced=False, probes=(), header=None,
               reltol="1e-4", charge=False):
    """Deck at fixed codes. forced sets tail through the controller's test input.

    A start-up run (enable "start"), or any run with charge set, seeds seed_mv of
    charge at t = 0. Other runs kick the operating point with an .ic of seed_mv,
    which only needs to start the oscillation quickly. header replaces the corner's header.
    """
    half = seed_mv / 2000
    if not seed_mv:
        seed = "* no seed"
    elif enable == "start" or charge:
        seed = seed_source("Iseed", [0.0], seed_mv)
    else:
        seed = f".ic v(outp)={{vdd+{half}}} v(outn)={{vdd-{half}}}"
    codes = forced_code_lines(tail) if forced else direct_code_lines(tail)
    saved = " ".join(("v(outp)", "v(outn)", "i(Vsup)", "i(Vbench)") + tuple(probes))
    return deck_head(f"Kosvel fixed codes, bank {bank}, tail {tail}", bank, header) + f"""
Ven enx 0 {ENABLE[enable]}
{codes}{seed}

.control
option method=trap reltol={reltol}
save {saved}
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} {saved}
.endc
.end
"""


def controller_lines(logic, tail_nets):
    """kosvel_ctrl through d_cosim, driving done, fail and tail_nets.

    The deck drives clk, rst_n, en, flag, test_en and test_tail2 to test_tail0.
    """
    # Bridge delays are set here because XSPICE defaults them to 1 ns.
    return f""".model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["{logic}"] delay=10p
ain [clk rst_n en flag test_en test_tail2 test_tail1 test_tail0] [clk_d rst_d en_d flag_d test_d tt2_d tt1_d tt0_d] bridge_in
actrl [tt2_d tt1_d tt0_d test_d flag_d en_d rst_d clk_d] [fail_d done_d t2_d t1_d t0_d] ctrl
aout [fail_d done_d t2_d t1_d t0_d] [fail done {tail_nets}] bridge_out"""


def searching_controller_lines():
    """kosvel_ctrl with test_en low, driving the tail pins. The deck drives clk, rst_n and en."""
    return f"""Vtest test_en 0 0
Vtt2 test_tail2 0 0
Vtt1 test_tail1 0 0
Vtt0 test_tail0 0 0
{controller_lines(COSIM, "tail2x tail1x tail0x")}
Cdone done 0 2f
Cfail fail 0 2f"""


# d_cosim goes on without the controller when its file does not load.
COSIM_UNLOADED = "Unable to open input file"


def cosim_unloaded(text):
    """True when an ngspice log shows that d_cosim could not load the controller."""
    return COSIM_UNLOADED in text


def search_deck(bank, wave, schedule, en_pulse=None):
    """Search with the controller in the loop. en_pulse is an optional (start, stop) of en low."""
    end, reenable, stop = schedule
    points = ["0 0 100p {vdd}"]
    if en_pulse:
        low, high = en_pulse
        points.append(f"{low:.6g} {{vdd}} {low + 100e-12:.6g} 0 {high:.6g} 0 {high + 100e-12:.6g} {{vdd}}")
    points.append(f"{end:.6g} {{vdd}} {end + 100e-12:.6g} 0 {reenable:.6g} 0 {reenable + 100e-12:.6g} {{vdd}}")
    pulse = f", low from {en_pulse[0] * 1e9:.1f} to {en_pulse[1] * 1e9:.1f} ns" if en_pulse else ""
    return deck_head(f"Kosvel tail search, bank {bank}", bank) + f"""
* enable at t = 0{pulse}, off at {end * 1e9:.0f} ns and on again at {reenable * 1e9:.0f} ns
Ven enx 0 pwl({' '.join(points)})
Vck clkx 0 pulse(0 {{vdd}} 5n 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
* 1 mV of charge at each enable stands in for the noise that starts a real oscillator
{seed_source("Iseed", [0.0, reenable], 1)}

* LOGIC
* The search reset is held low through the operating point and released at t = 0.
Vrstn rst_n 0 pwl(0 0 100p {{vdd}})
{searching_controller_lines()}

.control
* The search needs amplitude only, so it runs with a looser tolerance, and the
* carrier reads about 3.4 MHz low. ngspice keeps trtol at 1 here because of the
* XSPICE devices. Raised to 7 (xtrtol), it halves the run, but a rejected step
* then takes ngspice back behind the time that d_cosim has reached, and the run
* stops with a time reversal.
option method=trap reltol=1e-3
save {SEARCH_SAVED}
tran 10p {stop} 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} {SEARCH_SAVED}
.endc
.end
"""


SEARCH_SAVED = ("v(outp) v(outn) v(lo_p) v(lo_n) v(xdiv.outp) v(xdiv.outn) v(flag) v(done) v(fail) "
                "v(tail2) v(tail1) v(tail0) v(en)")


# CPU seconds and simulated seconds, by part of the trim or kind of run
COST = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(name, text, folder):
    """Write the deck, run it in folder and return the log's text."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "simulation(s) aborted" in text:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    if cosim_unloaded(text):
        raise SimulationError(f"{name}: the controller did not load, see {log}")
    return text


def simulate(name, text, folder, kind="window"):
    wave, _ = simulate_logged(name, text, folder, kind)
    return wave


def simulate_logged(name, text, folder, kind):
    before = child_cpu()
    log = run_ngspice(name, text, folder)
    wave = read_wrdata(folder / f"{name}.txt")
    cost = COST.setdefault(kind, [0.0, 0.0])
    cost[0] += child_cpu() - before
    cost[1] += wave["time"][-1]
    return wave, log


# OPERATING POINT
# ngspice falls back to a transient op when gmin and source stepping both fail,
# and says so only in its log. A deck that means to start that way says why on a
# line of its own, "* transient op: " and the reason.
TRANSIENT_OP = ("Transient op started", "source stepping failed")
TRANSIENT_OP_REASON = re.compile(r"^\* transient op: \S", re.MULTILINE)


class OperatingPointError(SimulationError):
    def __init__(self, decks, figures):
        super().__init__(f"the operating point failed in {', '.join(decks)}; ngspice fell back to a transient op")
        self.decks = decks
        self.figures = figures


def operating_point_failed(log, deck):
    return any(line in log for line in TRANSIENT_OP) and not TRANSIENT_OP_REASON.search(deck)


# Decks of the trim whose operating point failed. trim() collects them and fails
# at its end, and a step run on its own fails at once.
FAILED_OP = None


def run_trim_deck(name, text, folder, part):
    """A transistor deck of the trim, whose operating point must hold. Returns (wave, log)."""
    wave, log = simulate_logged(name, text, folder, part)
    if operating_point_failed(log, text):
        if FAILED_OP is None:
            raise OperatingPointError([name], {})
        FAILED_OP.append(name)
        progress(f"{name}: the operating point failed, ngspice started from a transient op")
    return wave, log


# STEPS

def differential(wave):
    return wave["v(outp)"] - wave["v(outn)"]


def measure_frequency(folder, bank, tail, part="window"):
    name = f"freq_b{bank}_t{tail}"
    wave, _ = run_trim_deck(name, fixed_deck(bank, tail, FIXED_STOP, "2p", 200, f"{name}.txt", enable="high",
                                             forced=True), folder, part)
    f0 = frequency(wave["time"], differential(wave), *FIXED_WINDOW)
    progress(f"bank {bank}, tail {tail}: {f0 / 1e9:.4f} GHz")
    return f0


def code_at(wave, index, vdd):
    bits = [wave[f"v(tail{bit})"][index] > vdd / 2 for bit in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def level_at(wave, name, time, vdd):
    return float(np.interp(time, wave["time"], wave[name])) > vdd / 2


def check_code0(wave, start, stop, vdd):
    """Fail unless the tail code is 0 throughout [start, stop]."""
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    codes = {code_at(wave, index, vdd) for index in np.flatnonzero(inside)}
    if codes != {0}:
        raise MeasureError(f"tail codes {sorted(codes)} in the code-0 window [{start}, {stop}]")


def search_ended(wave, end, vdd):
    """True when done rose early enough for the LO window to close before the enable drops."""
    if not level_at(wave, "v(done)", end, vdd):
        return False
    rise = crossings(wave["time"], wave["v(done)"] - vdd / 2, 0.0, "rising")
    return bool(rise.size > 0 and rise[0] + LO_WINDOW[1] < end)


def run_search(folder, bank, vdd, en_pulse=None):
    schedules = SCHEDULES[-1:] if en_pulse else SCHEDULES
    for index, schedule in enumerate(schedules):
        name = "search" if index == len(schedules) - 1 else f"search_{index}"
        progress(f"search run {index + 1} at bank {bank}, enable dropped at {schedule[0] * 1e9:.0f} ns")
        wave, _ = run_trim_deck(name, search_deck(bank, f"{name}.txt", schedule, en_pulse), folder, "search")
        end, reenable, _ = schedule
        if search_ended(wave, end, vdd):
            break
    results = search_figures(wave, schedule, vdd)
    results["search_runs"] = index + 1
    progress(f"search done {results['done']}, fail {results['fail']}, tail code {results['tail_code']}")
    return results


def search_figures(wave, schedule, vdd):
    end, reenable, _ = schedule
    t = wave["time"]
    done = level_at(wave, "v(done)", end, vdd)
    failed = level_at(wave, "v(fail)", end, vdd)
    tail = code_at(wave, int(np.searchsorted(t, end)), vdd)

    # first code that saw the flag, after the detector's start-up
    flagged = np.flatnonzero((wave["v(flag)"] > vdd / 2) & (t > 150e-9) & (t < end))
    first_flag = code_at(wave, flagged[0], vdd) if flagged.size else -1

    # flag in the wait before the first decision, and while en is low
    early = (wave["v(flag)"] > vdd / 2) & (t > 150e-9) & (t < 7 * CLOCK_PERIOD)
    disabled = (wave["v(flag)"] > vdd / 2) & (t > end + 10e-9) & (t < reenable)
    results = {"done": int(done), "fail": int(failed), "tail_code": tail, "first_flag_code": first_flag,
               "flag_in_wait": int(early.any()), "flag_while_disabled": int(disabled.any())}

    # amplitude at code 0, in the wait before the first decision
    start, stop = CODE0_WINDOW
    check_code0(wave, start, stop, vdd)
    results["amp_code0_vpp"] = settled_amplitude_vpp(t, differential(wave), start, stop)

    # LO at the divider's gates and the divider pair's own output, after done
    lo = wave["v(lo_p)"] - wave["v(lo_n)"]
    divided = wave["v(xdiv.outp)"] - wave["v(xdiv.outn)"]
    if done and not failed:
        rise = crossings(t, wave["v(done)"] - vdd / 2, 0.0, "rising")
        window = (rise[0] + LO_WINDOW[0], rise[0] + LO_WINDOW[1])
        results["lo_vpp"] = amplitude_vpp(t, lo, *window)
        results["divider_vpp"] = amplitude_vpp(t, divided, *window)
        results["search_ns"] = rise[0] * 1e9
        # only where the bank walk starts
        results["f_search_estimate_ghz"] = (frequency(t, differential(wave), *window) + SEARCH_FREQ_LOW_HZ) / 1e9
    else:
        results["lo_vpp"] = 0.0
        results["divider_vpp"] = 0.0

    # second enable with the held code
    held = code_at(wave, len(t) - 1, vdd)
    results["restart_code"] = held
    results["restart_settle_ns"] = settle_time(t, differential(wave), reenable) * 1e9
    return results


def stress_probes(netlist_text):
    """Nets of the pair and of every bank switch, named as the core's netlist names them."""
    core = "xdut.xin.xosc.xcore"
    # Magic names a net below the core's instances with an underscore, the schematic with a dot.
    joint = "_" if "xb_a4" in netlist_text else "."
    probes = {"gp": "xdut.xin.xosc.gp", "gn": "xdut.xin.xosc.gn", "src": f"{core}.src"}
    for bit in range(5):
        probes[f"a{bit}"] = f"{core}.xb{joint}a{bit}"
        probes[f"b{bit}"] = f"{core}.xb{joint}b{bit}"
    return probes


def stresses(wave, probes, bank):
    """Largest gate-source, gate-drain and drain-source voltage of the pair and of the off bank switches."""
    nets = {"outp": wave["v(outp)"], "outn": wave["v(outn)"], "ground": 0.0}
    nets.update({key: wave[f"v({net})"] for key, net in probes.items()})

    def largest(plus, minus):
        return float(np.max(nets[plus] - nets[minus]))

    figures = {
        "pair_vgs_max_v": max(largest("gp", "src"), largest("gn", "src")),
        "pair_vgd_max_v": max(largest("gp", "outp"), largest("gn", "outn")),
        "pair_vds_max_v": max(largest("outp", "src"), largest("outn", "src")),
    }
    # an off switch has its gate at 0 V
    off = [bit for bit in range(5) if not (bank >> bit) & 1]
    if off:
        figures["switch_vds_max_v"] = max(max(largest(f"a{bit}", f"b{bit}"), largest(f"b{bit}", f"a{bit}"))
                                          for bit in off)
        figures["switch_vg_max_v"] = max(max(largest(f"a{bit}", "ground"), largest(f"b{bit}", "ground"))
                                         for bit in off)
    return figures


def run_verify(folder, bank, tail, vdd, name="verify"):
    probes = stress_probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    saved = tuple(f"v({net})" for net in probes.values())
    wave, _ = run_trim_deck(name, fixed_deck(bank, tail, VERIFY_STOP, "2p", 1, f"{name}.txt", forced=True,
                                             probes=saved), folder, "verify")
    t = wave["time"]
    vd = differential(wave)
    common = (wave["v(outp)"] + wave["v(outn)"]) / 2
    start, stop = VERIFY_WINDOW
    f0 = frequency(t, vd, start, stop)
    supply_ma = drawn_current(wave, "i(Vsup)", start, stop) * 1e3
    bench_ma = drawn_current(wave, "i(Vbench)", start, stop) * 1e3
    spur, where, f_spur = spur_dbc(t, {"differential": vd, "common": common}, f0, start, stop, "differential")
    figures = {
        "freq_ghz": f0 / 1e9,
        "freq_error_mhz": (f0 - TARGET_HZ) / 1e6,
        "amp_vpp": amplitude_vpp(t, vd, start, stop),
        "settle_ns": settle_time(t, vd, 0.0) * 1e9,
        "envelope_ripple_pct": envelope_ripple_pct(t, vd, start, stop),
        "power_mw": supply_ma * vdd,
        "bench_power_mw": (supply_ma + bench_ma) * vdd,
        "spur_dbc": spur,
        "spur_in_common": int(where == "common"),
        "spur_ghz": f_spur / 1e9,
        "start_diff_mv": float(vd[0]) * 1e3,
        "seed_mv": float(np.interp(2 * SEED_EDGE + SEED_PULSE, t, vd)) * 1e3,
        "min_envelope_mv": smallest_envelope(t, vd, 0.0, 20e-9) * 1e3,
    }
    figures.update(stresses(wave, probes, bank))
    progress(f"verify at bank {bank}, tail {tail}: {figures['freq_ghz']:.4f} GHz, {figures['amp_vpp']:.3f} Vpp")
    return figures


def neighbour_errors(freqs, bank):
    errors = {}
    for name, code in (("below", bank - 1), ("above", bank + 1)):
        if code in freqs:
            errors[f"freq_error_{name}_mhz"] = (freqs[code] - TARGET_HZ) / 1e6
    return errors


def drawn_current(wave, name, start, stop):
    """Mean current drawn from a source over [start, stop], in A."""
    if name not in wave:
        raise MeasureError(f"no {name} in the waveform")
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples in [{start}, {stop}]")
    span = t[inside][-1] - t[inside][0]
    return float(-np.trapezoid(wave[name][inside], t[inside]) / span)


def run_disabled(folder, bank, tail):
    # The idle current comes from a short unseeded run with en low, so that no
    # seed current passes through the supply.
    wave, _ = run_trim_deck("disabled", fixed_deck(bank, tail, DISABLED_STOP, "10p", 0, "disabled.txt",
                                                   enable="low", forced=True), folder, "disabled")
    macro = drawn_current(wave, "i(Vsup)", *DISABLED_WINDOW)
    bench = drawn_current(wave, "i(Vbench)", *DISABLED_WINDOW)
    return {"disabled_supply_ua": (macro + bench) * 1e6, "macro_disabled_ua": macro * 1e6}


def held_label(temp, vdd):
    return f"{temp:g}c_{vdd:.2f}".replace(".", "v")


def run_held(folder, bank, tail, amp_vpp):
    """Amplitude and frequency with both codes held, at the corners of temperature and supply."""
    corner = os.environ["SIGNOFF_HEADER"]
    start, stop = HELD_WINDOW
    figures = {}
    for temp, vdd in HELD_CONDITIONS:
        name = f"held_{held_label(temp, vdd)}"
        header = folder / f"{name}_condition.spice"
        header.write_text(f'.include "{corner}"\n.temp {temp:g}\n.param vdd={vdd:g}\n')
        deck = fixed_deck(bank, tail, stop, HELD_STEP, amp_vpp * 500, f"{name}.txt", enable="high", forced=True,
                          header=header, reltol=HELD_RELTOL, charge=True)
        wave, log = run_trim_deck(name, deck, folder, "held")
        confirm_condition(log, temp, vdd, name)
        t = wave["time"]
        vd = differential(wave)
        figures[f"{name}_amp_vpp"] = settled_amplitude_vpp(t, vd, start, stop)
        figures[f"{name}_freq_error_mhz"] = (frequency(t, vd, start, stop) - TARGET_HZ) / 1e6
        progress(f"held at {temp:g} C, {vdd:g} V: {figures[f'{name}_amp_vpp']:.3f} Vpp, "
                 f"{figures[f'{name}_freq_error_mhz']:+.2f} MHz")

    amplitudes = [figures[f"held_{held_label(*case)}_amp_vpp"] for case in HELD_CONDITIONS]
    errors = {case: figures[f"held_{held_label(*case)}_freq_error_mhz"] for case in HELD_CONDITIONS}
    figures["held_amp_min_vpp"] = min(amplitudes)
    figures["held_amp_max_vpp"] = max(amplitudes)
    figures["held_freq_error_max_mhz"] = worst(errors)[1]
    return figures


def pick_bank(folder, tail, part, start=BANK_START, known=None):
    return bracket_bank_code(lambda code: measure_frequency(folder, code, tail, part), start, TARGET_HZ,
                             BANK_STEP_HZ, known)


def trim(folder, vdd, held=True):
    global FAILED_OP
    FAILED_OP = []
    try:
        figures = trim_steps(folder, vdd, held)
        if FAILED_OP:
            raise OperatingPointError(FAILED_OP, figures)
    finally:
        FAILED_OP = None
    return figures


def trim_steps(folder, vdd, held):
    figures = {}

    # bank at tail code 4
    progress("bank pick at tail code 4")
    bank, freqs = pick_bank(folder, 4, "bank_pick")
    figures["bank_code_at_tail4"] = bank
    figures["f_tail4_ghz"] = freqs[bank] / 1e9
    figures["bank_pick_runs"] = len(freqs)

    # tail search with the logic in the loop
    search = run_search(folder, bank, vdd)
    figures.update(search)
    tail = search["tail_code"]

    # bank again at the searched tail code
    if search["done"] and not search["fail"]:
        progress(f"bank walk from bank {bank} at tail code {tail}")
        known = freqs if tail == 4 else {}
        start = bank + math.floor((search["f_search_estimate_ghz"] * 1e9 - TARGET_HZ) / BANK_STEP_HZ + 0.5)
        bank, searched = pick_bank(folder, tail, "bank_walk", min(max(start, 0), 31), known)
        figures["f_searched_ghz"] = searched[bank] / 1e9
        figures["bank_walk_runs"] = len(searched) - len(known)
        figures.update(neighbour_errors(searched, bank))
        figures["bank_steps"] = bank - figures["bank_code_at_tail4"]
    figures["bank_code"] = bank

    progress(f"verify run at bank {bank}, tail {tail}")
    figures.update(run_verify(folder, bank, tail, vdd))
    progress("disabled run")
    figures.update(run_disabled(folder, bank, tail))
    if held:
        progress(f"held reads at bank {bank}, tail {tail}")
        figures.update(run_held(folder, bank, tail, figures["amp_vpp"]))
    progress("done")
    return figures


# An en-low pulse of 15 ns between the falling edges at 301.6 and 332.8 ns, in the
# wait before the decision on code 1: the detector is still reset at the sample
# that feeds that decision. A controller that missed the pulse would step past
# a code that trips the flag.
EN_PULSE = (310e-9, 325e-9)


def en_pulse_search(folder, vdd):
    """The bank pick, then the search with a sub-clock en-low pulse."""
    progress("bank pick at tail code 4")
    bank, _ = pick_bank(folder, 4, "bank_pick")
    figures = {"bank_code_at_tail4": bank, "en_pulse_start_ns": EN_PULSE[0] * 1e9,
               "en_pulse_stop_ns": EN_PULSE[1] * 1e9}
    figures.update(run_search(folder, bank, vdd, EN_PULSE))
    return figures


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not COSIM.is_file():
        print(f"trim: {COSIM} is missing; run make first", file=sys.stderr)
        return 1
    run = en_pulse_search if arguments == ["--en-pulse"] else trim
    if arguments and run is trim:
        print(f"trim: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1
    try:
        figures = run(folder, vdd)
    except OperatingPointError as error:
        # Kept for the designer, and not printed, so that the bench fails with no figure.
        record(folder / "figures_failed_op.txt", error.figures)
        print(f"trim: {error}; the figures are in figures_failed_op.txt", file=sys.stderr)
        return 1
    except (SimulationError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
        for part, (cpu, simulated) in COST.items():
            if simulated > 0:
                print(f"cpu_s_{part} = {cpu:.1f}")
                print(f"simulated_ns_{part} = {simulated * 1e9:.0f}")
                print(f"cpu_s_per_ns_{part} = {cpu / (simulated * 1e9):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def record(path, figures):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
