import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from kosvel.measure import (MeasureError, amplitude_vpp, crossings, frequency, pick_bank_code,
                            read_wrdata, settle_time, settled_amplitude_vpp, smallest_envelope,
                            spur_dbc, walk_bank_code)

TARGET_HZ = 2.44e9
CLOCK_PERIOD = 31.25e-9
VTHR = 0.127

# Search run: the enable drops at the search end, stays low for 60 ns and rises
# again with the controller holding the code. The short schedule fits searches
# that end by code 2 (done about 475 ns after en), the long one the decision on
# code 7 at about 940 ns. The long run follows only where the short one ended
# without done, because the search run is most of the trim's cost.
SCHEDULES = ((0.54e-6, 0.60e-6, 0.72e-6), (1.02e-6, 1.08e-6, 1.20e-6))  # end, re-enable, stop
LO_WINDOW = (5e-9, 25e-9)  # after done

# Code 0 holds from t = 0 until the first decision, about 290 ns after en.
CODE0_WINDOW = (150e-9, 270e-9)

# Frequency and verify runs
FIXED_STOP = 28e-9
FIXED_WINDOW = (8e-9, 28e-9)
VERIFY_STOP = 140e-9
VERIFY_WINDOW = (60e-9, 140e-9)
DISABLED_STOP = 5e-9
DISABLED_WINDOW = (2e-9, 5e-9)

ROOT = Path.cwd()
COSIM = ROOT / "build" / "cosim" / "kosvel_ctrl_cosim.vvp"


class SimulationError(Exception):
    pass


# DECKS

def deck_head(title, bank):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    coupling = os.environ.get("SIGNOFF_TANK_K")
    sweep = f".param tank_k={float(coupling)}\n" if coupling else ""
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/kosvel_oscillator.spice"
.include "{ROOT}/circuits/kosvel.spice"
.param bank={bank} vthr={VTHR}
{sweep}.include "{ROOT}/benches/fixture.spice"
"""


# A start-up run raises en at t = 0. A frequency run keeps en high through the
# operating point, because a kick given to an unbiased pair dies before the tail is up.
ENABLE = {"start": "pwl(0 0 100p {vdd})", "high": "{vdd}", "low": "0"}


def fixed_deck(bank, tail, stop, step, seed_mv, wave, enable="start"):
    bits = [(tail >> index) & 1 for index in (2, 1, 0)]
    half = seed_mv / 2000
    seed = f".ic v(outp)={{vdd+{half}}} v(outn)={{vdd-{half}}}" if seed_mv else "* no seed"
    return deck_head(f"Kosvel fixed codes, bank {bank}, tail {tail}", bank) + f"""
* the clock is idle
Ven enx 0 {ENABLE[enable]}
Vck clkx 0 0
Vt2 tail2x 0 {{vdd*{bits[0]}}}
Vt1 tail1x 0 {{vdd*{bits[1]}}}
Vt0 tail0x 0 {{vdd*{bits[2]}}}
{seed}

.control
option method=trap reltol=1e-4
save v(outp) v(outn) i(Vsup) i(Vbench)
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} v(outp) v(outn) i(Vsup) i(Vbench)
.endc
.end
"""


def controller_lines(logic, tail_nets):
    """kosvel_ctrl through d_cosim, with its bridges, driving done, fail and tail_nets."""
    # Bridge delays are set here because XSPICE defaults them to 1 ns.
    return f""".model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["{logic}"] delay=10p
ain [clk rst_n en flag] [clk_d rst_d en_d flag_d] bridge_in
actrl [flag_d en_d rst_d clk_d] [fail_d done_d t2_d t1_d t0_d] ctrl
aout [fail_d done_d t2_d t1_d t0_d] [fail done {tail_nets}] bridge_out"""


def search_deck(bank, wave, schedule):
    # 17 uA for 100 ps puts about 1 mV on the tank at the second enable,
    # standing in for the noise that starts a real oscillator.
    end, reenable, stop = schedule
    kick = reenable
    return deck_head(f"Kosvel tail search, bank {bank}", bank) + f"""
* enable at t = 0, off at {end * 1e9:.0f} ns and on again at {reenable * 1e9:.0f} ns
Ven enx 0 pwl(0 0 100p {{vdd}} {end} {{vdd}} {end + 100e-12} 0 {reenable} 0 {reenable + 100e-12} {{vdd}})
Vck clkx 0 pulse(0 {{vdd}} 5n 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
Iseed outn outp pwl(0 0 {kick} 0 {kick + 10e-12} 17u {kick + 110e-12} 17u {kick + 120e-12} 0)
.ic v(outp)={{vdd+0.0005}} v(outn)={{vdd-0.0005}}

* LOGIC
* The search reset is held low through the operating point and released at t = 0.
Vrstn rst_n 0 pwl(0 0 100p {{vdd}})
{controller_lines(COSIM, "tail2x tail1x tail0x")}
Cdone done 0 2f
Cfail fail 0 2f

.control
* The search needs amplitude only, so it runs with a looser tolerance.
option method=trap reltol=1e-3
save v(outp) v(outn) v(lo_p) v(lo_n) v(flag) v(done) v(fail) v(tail2) v(tail1) v(tail0) v(en)
tran 10p {stop} 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} v(outp) v(outn) v(lo_p) v(lo_n) v(flag) v(done) v(fail) v(tail2) v(tail1) v(tail0) v(en)
.endc
.end
"""


# CPU seconds and simulated seconds, by kind of run
COST = {"search": [0.0, 0.0], "window": [0.0, 0.0], "idle": [0.0, 0.0]}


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
    return text


def simulate(name, text, folder, kind="window"):
    before = child_cpu()
    run_ngspice(name, text, folder)
    wave = read_wrdata(folder / f"{name}.txt")
    COST[kind][0] += child_cpu() - before
    COST[kind][1] += wave["time"][-1]
    return wave


# STEPS

def differential(wave):
    return wave["v(outp)"] - wave["v(outn)"]


def measure_frequency(folder, bank, tail):
    wave = simulate(f"freq_b{bank}_t{tail}", fixed_deck(bank, tail, FIXED_STOP, "2p", 200,
                                                        f"freq_b{bank}_t{tail}.txt", enable="high"), folder)
    return frequency(wave["time"], differential(wave), *FIXED_WINDOW)


def code_at(wave, index, vdd):
    bits = [wave[f"v(tail{bit})"][index] > vdd / 2 for bit in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def level_at(wave, name, time, vdd):
    return float(np.interp(time, wave["time"], wave[name])) > vdd / 2


def search_ended(wave, end, vdd):
    """True when done rose early enough for the LO window to close before the enable drops."""
    if not level_at(wave, "v(done)", end, vdd):
        return False
    rise = crossings(wave["time"], wave["v(done)"] - vdd / 2, 0.0, "rising")
    return bool(rise.size > 0 and rise[0] + LO_WINDOW[1] < end)


def run_search(folder, bank, vdd):
    for index, schedule in enumerate(SCHEDULES):
        name = "search" if index == len(SCHEDULES) - 1 else f"search_{index}"
        wave = simulate(name, search_deck(bank, f"{name}.txt", schedule), folder, kind="search")
        end, reenable, _ = schedule
        if search_ended(wave, end, vdd):
            break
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
               "flag_in_wait": int(early.any()), "flag_while_disabled": int(disabled.any()),
               "search_runs": index + 1}

    # amplitude at code 0, in the wait before the first decision
    start, stop = CODE0_WINDOW
    inside = (t >= start) & (t <= stop)
    codes = {code_at(wave, index, vdd) for index in np.flatnonzero(inside)}
    if codes != {0}:
        raise MeasureError(f"tail codes {sorted(codes)} in the code-0 window [{start}, {stop}]")
    results["amp_code0_vpp"] = settled_amplitude_vpp(t, differential(wave), start, stop)

    lo = wave["v(lo_p)"] - wave["v(lo_n)"]
    if done and not failed:
        rise = crossings(t, wave["v(done)"] - vdd / 2, 0.0, "rising")
        results["lo_vpp"] = amplitude_vpp(t, lo, rise[0] + LO_WINDOW[0], rise[0] + LO_WINDOW[1])
        results["search_ns"] = rise[0] * 1e9
    else:
        results["lo_vpp"] = 0.0

    # second enable with the held code
    held = code_at(wave, len(t) - 1, vdd)
    results["restart_code"] = held
    results["restart_settle_ns"] = settle_time(t, differential(wave), reenable) * 1e9
    return results


def run_verify(folder, bank, tail, vdd, name="verify"):
    wave = simulate(name, fixed_deck(bank, tail, VERIFY_STOP, "2p", 1, f"{name}.txt"), folder)
    t = wave["time"]
    vd = differential(wave)
    common = (wave["v(outp)"] + wave["v(outn)"]) / 2
    start, stop = VERIFY_WINDOW
    f0 = frequency(t, vd, start, stop)
    supply_ma = drawn_current(wave, "i(Vsup)", start, stop) * 1e3
    bench_ma = drawn_current(wave, "i(Vbench)", start, stop) * 1e3
    spur, where, f_spur = spur_dbc(t, {"differential": vd, "common": common}, f0, start, stop, "differential")
    return {
        "freq_ghz": f0 / 1e9,
        "freq_error_mhz": (f0 - TARGET_HZ) / 1e6,
        "amp_vpp": amplitude_vpp(t, vd, start, stop),
        "settle_ns": settle_time(t, vd, 0.0) * 1e9,
        "power_mw": supply_ma * vdd,
        "bench_power_mw": (supply_ma + bench_ma) * vdd,
        "spur_dbc": spur,
        "spur_in_common": int(where == "common"),
        "spur_ghz": f_spur / 1e9,
        "min_envelope_mv": smallest_envelope(t, vd, 0.0, 20e-9) * 1e3,
    }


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
    # The seed's .ic pins outp and outn at t = 0, and the tank coil then carries current
    # between them and vdd that the supply never delivers. The idle current therefore
    # comes from a short unseeded run with en low.
    wave = simulate("disabled", fixed_deck(bank, tail, DISABLED_STOP, "10p", 0, "disabled.txt",
                                           enable="low"), folder, kind="idle")
    macro = drawn_current(wave, "i(Vsup)", *DISABLED_WINDOW)
    bench = drawn_current(wave, "i(Vbench)", *DISABLED_WINDOW)
    return {"disabled_supply_ua": (macro + bench) * 1e6, "macro_disabled_ua": macro * 1e6}


def trim(folder, vdd):
    figures = {}

    # bank at tail code 4
    bank, freqs = pick_bank_code(lambda code: measure_frequency(folder, code, 4), TARGET_HZ)
    figures["bank_code_at_tail4"] = bank
    figures["f_tail4_ghz"] = freqs[bank] / 1e9

    # tail search with the logic in the loop
    search = run_search(folder, bank, vdd)
    figures.update(search)
    tail = search["tail_code"]

    # bank again at the searched tail code
    if search["done"] and not search["fail"]:
        known = freqs if tail == 4 else {}
        bank, searched = walk_bank_code(lambda code: measure_frequency(folder, code, tail), bank,
                                        TARGET_HZ, known)
        figures["f_searched_ghz"] = searched[bank] / 1e9
        figures.update(neighbour_errors(searched, bank))
        figures["bank_steps"] = bank - figures["bank_code_at_tail4"]
    figures["bank_code"] = bank

    figures.update(run_verify(folder, bank, tail, vdd))
    figures.update(run_disabled(folder, bank, tail))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not COSIM.is_file():
        print(f"trim: {COSIM} is missing; run make first", file=sys.stderr)
        return 1
    try:
        figures = trim(folder, vdd)
    except (SimulationError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
        for kind, (cpu, simulated) in COST.items():
            if simulated > 0:
                print(f"cpu_s_per_ns_{kind} = {cpu / (simulated * 1e9):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
