import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from kosvel.measure import MeasureError, amplitude_vpp, frequency, nearest_code, read_wrdata, worst
from kosvel import trim
from kosvel.trim import VTHR, child_cpu, fixed_deck, run_ngspice

ROOT = Path.cwd()
SOURCE = ROOT / "model" / "kosvel.va"

TAIL_CODE = 4
LOW_TAIL_CODE = 0
BENCH_CODES = {"typical": (0, 8, 16, 24, 31)}
OTHER_CODES = (0, 16, 31)
TARGET_GHZ = 2.44

# BLOCK RUNS
AC_HZ = (2.2e9, 2.425e9, 2.65e9)  # ac lin 3 between the ends
COIL_HZ = (2.0e9, 2.2e9, 2.4e9, 2.6e9, 2.8e9)  # ac lin 5 between the ends
# 2e-4 of a coil's admittance is 0.01% of the frequency.
COIL_MISFIT = 2e-4
BANK_HZ = AC_HZ[1]
BANK_MISFIT_FF = 3.0
DRIVE_HZ = (2.15e9, 2.4e9, 2.65e9)
DRIVE_VPP = (0.8, 1.2)
DRIVE_START = 4e-9
DRIVE_CYCLES = 6
SOURCE_OHM = 1.0
# The routing estimates of kosvel_oscillator and kosvel_inner are restated for the
# block runs, which place them where the model's equations have them. A netlist whose
# estimates differ then shows as a frequency error of the model bench.
GATE_WIRE = "8f"  # each gate
DRAIN_WIRE = "20f"  # each drain
LO_WIRE = "10f"  # each buffer output

# TRANSISTOR RUNS
# The seed is held through the operating point, so it starts the tank coil with
# seed / R of current. 50 mV gives about the settled swing at tail code 4, where
# a larger seed rings down for tens of ns and pulls the frequency low meanwhile.
RUN_STOP = 12.5e-9
RUN_WINDOW = (5e-9, 12.5e-9)
RUN_CYCLES = 14
RUN_SEED_MV = 50

# Parameters that the fit sets. The rest keep the defaults of model/kosvel.va.
TANK_COIL = ("l_tank", "r_tank", "c_tank", "c_ox_tank", "r_sub_tank", "c_sub_tank")
GATE_COIL = ("l_gate", "c_gate_coil", "c_ox_drain", "r_sub_drain", "c_sub_drain",
             "c_ox_gate", "r_sub_gate", "c_sub_gate")
FITTED = (*TANK_COIL, *GATE_COIL,
          "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4",
          "g_bit0", "g_bit1", "g_bit2", "g_bit3", "g_bit4", "f_bank",
          "c_pair01", "c_pair02", "c_pair03", "c_pair04", "c_pair12",
          "c_pair13", "c_pair14", "c_pair23", "c_pair24", "c_pair34",
          "c_load", "g_load",
          "vpp_lo", "vpp_hi", "cd_lo", "cd_hi", "cg_lo", "cg_hi", "r_gate_lo", "r_gate_hi",
          "fund_lo", "fund_hi", "fund_gate_lo", "fund_gate_hi",
          "i_fixed", "i_bit0", "i_bit1", "i_bit2", "i_code4", "i_code0",
          "dcd_lo", "dcd_hi", "ratio_lo", "ratio_hi")


class SimulationError(Exception):
    pass


class FitError(Exception):
    pass


# RUNNING NGSPICE

CPU = {"block": 0.0, "model": 0.0, "transistor": 0.0}


def run(name, text, folder, kind="block"):
    """Run a deck in folder and return its log. Any ngspice error raises SimulationError."""
    before = child_cpu()
    try:
        text = run_ngspice(name, text, folder)
    except trim.SimulationError as error:
        raise SimulationError(str(error)) from error
    finally:
        CPU[kind] += child_cpu() - before
    bad = re.search(r"(?im)^.*\b(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small|"
                    r"unrecognized parameter.*$|out of bounds.*$", text)
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {folder / (name + '.log')})")
    return text


def printed(text, names):
    """Values of the lines 'name = number' for every one of names; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise FitError(f"no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FitError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{name} = {value}")
        values[name] = value
    return values


def print_complex(vector, prefix, count):
    """Control lines that print the real and imaginary parts of a complex vector, point by point."""
    lines = [f"let {prefix}_re = real({vector})", f"let {prefix}_im = imag({vector})"]
    for index in range(count):
        for part in ("re", "im"):
            name = f"{prefix}_{part}_{index}"
            point = f"{prefix}_{part}[{index}]" if count > 1 else f"{prefix}_{part}"
            lines += [f"let {name} = {point}", f"print {name}"]
    return lines


def complex_points(values, prefix, count):
    return np.array([values[f"{prefix}_re_{index}"] + 1j * values[f"{prefix}_im_{index}"]
                     for index in range(count)])


def complex_names(prefix, count):
    return [f"{prefix}_{part}_{index}" for index in range(count) for part in ("re", "im")]


# BLOCK DECKS

def head(title):
    return f"""{title}
.include "{os.environ["SIGNOFF_HEADER"]}"
.include "{os.environ["SIGNOFF_NETLIST"]}"
"""


SUPPLY = """
* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref vdd iref 25u
Rref vdd iref 1meg
Cref vdd iref 0.2p
Ven en 0 {vdd}
XB vdd 0 iref en itail ibuf idet icmp kosvel_bias
"""

AC_LINE = f"ac lin {len(AC_HZ)} {AC_HZ[0]} {AC_HZ[-1]}"


def bits(code, width):
    return [(code >> index) & 1 for index in reversed(range(width))]


COIL_PARTS = ("tank", "tank_ends", "gate", "drain_end", "gate_end")


def coils_deck():
    # Each coil is seen at its ports only. The gate coil is parted as a pi: the current
    # into its grounded far end is the series arm, and with both ends driven alike each
    # end's current is its branch to the substrate. The tank coil's ends are driven
    # alike with the tap left open, so that no current flows through the turns.
    lines = [head("Kosvel coil models, tank coil and one gate coil as pi sections"), """
* TANK COIL
Vct ct 0 {vdd}
XT tp tn ct 0 kosvel_tank_coil
It tn tp dc 0 ac 1
XTE ea eb tap 0 kosvel_tank_coil
Vea ea 0 dc 0 ac 1
Veb eb 0 dc 0 ac 1

* GATE COIL
XG ga gb 0 kosvel_gate_coil
Vga ga 0 dc 0 ac 1
Vgb gb 0 dc 0
XGE da db 0 kosvel_gate_coil
Vda da 0 dc 0 ac 1
Vdb db 0 dc 0 ac 1

.control""", f"ac lin {len(COIL_HZ)} {COIL_HZ[0]} {COIL_HZ[-1]}",
             "let y_tank = 1/(v(tp)-v(tn))", "let y_tank_ends = -(i(vea)+i(veb))/2",
             "let y_gate = i(vgb)", "let y_drain_end = -i(vda)", "let y_gate_end = -i(vdb)"]
    for part in COIL_PARTS:
        lines += print_complex(f"y_{part}", part, len(COIL_HZ))
    return "\n".join(lines + [".endc", ".end", ""])


def core_lines(bank_source, tail_code):
    tail = bits(tail_code, 3)
    return f"""
* CORE AND GATE PATHS
XLGP outn gp 0 kosvel_gate_coil
XLGN outp gn 0 kosvel_gate_coil
XWGP gp 0 cparasitic c={GATE_WIRE}
XWGN gn 0 cparasitic c={GATE_WIRE}
XC vdd 0 outp outn gp gn itail en b4 b3 b2 b1 b0 t2 t1 t0 kosvel_core
{bank_source}
Vt2 t2 0 {{vdd*{tail[0]}}}
Vt1 t1 0 {{vdd*{tail[1]}}}
Vt0 t0 0 {{vdd*{tail[2]}}}
"""


BANK_SOURCES = "\n".join(f"Vb{bit} b{bit} 0 0" for bit in (4, 3, 2, 1, 0))


def tail_deck(vdd):
    lines = [head("Kosvel tail current per code, drains held at the supply"), SUPPLY,
             core_lines(BANK_SOURCES, 0), "Vdp outp 0 {vdd}", "Vdn outn 0 {vdd}", "", ".control"]
    for code in range(8):
        for bit, level in zip((2, 1, 0), bits(code, 3)):
            lines.append(f"alter vt{bit} dc = {vdd * level}")
        lines += ["op", f"let itail_{code} = -(i(vdp) + i(vdn))", f"print itail_{code}"]
    return "\n".join(lines + [".endc", ".end", ""])


def bank_deck(vdd):
    # The tank coil gives the drains their DC path. It and the pair cancel in the
    # difference between two codes.
    lines = [head("Kosvel bank admittance per code, small signal at tail code 4"), SUPPLY,
             core_lines(BANK_SOURCES, TAIL_CODE), "XT outp outn vdd 0 kosvel_tank_coil",
             "Iac outn outp dc 0 ac 1", "", ".control"]
    for code in range(32):
        for bit, level in zip((4, 3, 2, 1, 0), bits(code, 5)):
            lines.append(f"alter vb{bit} dc = {vdd * level}")
        lines += [f"ac lin 1 {BANK_HZ} {BANK_HZ}", f"let ybank{code} = 1/(v(outp)-v(outn))"]
        lines += print_complex(f"ybank{code}", f"bank{code}", 1)
    return "\n".join(lines + [".endc", ".end", ""])


def loads_deck():
    # Copy a has every block that hangs on the tank besides the core, copy b the
    # coil alone. The loads are the difference.
    lines = [head("Kosvel loads on the tank: buffer, detector and wire loads"), SUPPLY, f"""
Vthr thrx 0 {VTHR}
Rthr thrx vthr 10k

* COPY A
XTA pa na vdd 0 kosvel_tank_coil
XBUF vdd 0 pa na ibuf lo_p lo_n kosvel_buffer
XDET vdd 0 en pa na vthr idet pk rep kosvel_detector
XCMP vdd 0 pk rep icmp flag kosvel_comparator
XDIV vdd 0 lo_p lo_n kosvel_divider_input
XWLP lo_p 0 cparasitic c={LO_WIRE}
XWLN lo_n 0 cparasitic c={LO_WIRE}
XWP pa 0 cparasitic c={DRAIN_WIRE}
XWN na 0 cparasitic c={DRAIN_WIRE}
Cflag flag 0 2f
Iaca na pa dc 0 ac 1

* COPY B
XTB pb nb vdd 0 kosvel_tank_coil
Iacb nb pb dc 0 ac 1

.control""", AC_LINE, "let yload = 1/(v(pa)-v(na)) - 1/(v(pb)-v(nb))"]
    lines += print_complex("yload", "load", len(AC_HZ))
    return "\n".join(lines + [".endc", ".end", ""])


def driven_deck(hz, vpp, wave, tail=TAIL_CODE):
    # Each side swings a quarter of the differential swing. The drive grows with a
    # 0.5 ns time constant so that the gate resonators ring little.
    stop = DRIVE_START + DRIVE_CYCLES / hz + 0.1e-9
    envelope = "(1-exp(-time/0.5n))"
    return head(f"Kosvel core driven at {hz / 1e9:g} GHz and {vpp:g} Vpp, bank code 0, tail code {tail}") \
        + SUPPLY + core_lines(BANK_SOURCES, tail) + f"""
* DRIVE THROUGH {SOURCE_OHM:g} OHM
Bp sp 0 V = vdd + {vpp / 4}*sin(2*pi*{hz}*time)*{envelope}
Bn sn 0 V = vdd - {vpp / 4}*sin(2*pi*{hz}*time)*{envelope}
Rp sp outp {SOURCE_OHM}
Rn sn outn {SOURCE_OHM}

.control
* Against reltol 1e-4, 1e-3 moved the admittance by less than 1e-5 at half the CPU time.
option method=trap reltol=1e-3
save v(outp) v(outn) v(sp) v(sn)
tran 2p {stop} 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {wave} v(outp) v(outn) v(sp) v(sn)
.endc
.end
"""


# MEASUREMENT

def fundamental(t, v, hz, start, cycles, points=64):
    """Complex amplitude of the component of v at hz, over whole cycles from start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and values must be equal 1-D arrays of 2 or more samples")
    if not (hz > 0 and cycles >= 1):
        raise MeasureError(f"no whole cycle of {hz} Hz")
    stop = start + cycles / hz
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 16 * cycles:
        raise MeasureError(f"{inside} samples for {cycles} cycles, need 16 a cycle")
    grid = start + np.arange(cycles * points) / (points * hz)
    samples = np.interp(grid, t, v)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * hz * grid)))


def driven_admittance(wave, hz, series_ohm=SOURCE_OHM):
    """Differential Vpp and admittance at hz of a port driven through series_ohm on each side."""
    for name in ("time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"):
        if name not in wave:
            raise MeasureError(f"no {name} in the waveform")
    t = wave["time"]
    voltage = wave["v(outp)"] - wave["v(outn)"]
    # current into the port, half the difference of the two sides
    current = ((wave["v(sp)"] - wave["v(outp)"]) - (wave["v(sn)"] - wave["v(outn)"])) / (2 * series_ohm)
    v1 = fundamental(t, voltage, hz, DRIVE_START, DRIVE_CYCLES)
    i1 = fundamental(t, current, hz, DRIVE_START, DRIVE_CYCLES)
    if abs(v1) == 0:
        raise MeasureError("the port does not move")
    return 2 * abs(v1), i1 / v1


# CIRCUIT ADMITTANCES

def coil_admittance(hz, inductance, resistance, capacitance):
    """R and L in series, with C across."""
    w = 2 * np.pi * np.asarray(hz, dtype=float)
    return 1 / (resistance + 1j * w * inductance) + 1j * w * capacitance


def substrate_admittance(hz, oxide, resistance, capacitance):
    """A coil end: the oxide capacitance, then the substrate's R and C in parallel."""
    s = 2j * np.pi * np.asarray(hz, dtype=float)
    if oxide == 0:
        return 0 * s
    return 1 / (1 / (s * oxide) + resistance / (1 + s * resistance * capacitance))


def end_admittance(hz, parameters, end):
    """The tank coil's end ("tank") or the gate coil's end at the drain or at the gate."""
    return substrate_admittance(hz, parameters[f"c_ox_{end}"], parameters[f"r_sub_{end}"],
                                parameters[f"c_sub_{end}"])


def tank_coil_admittance(hz, parameters):
    """Differential tank coil: the turns, and its two ends in series across them."""
    turns = coil_admittance(hz, parameters["l_tank"], parameters["r_tank"], parameters["c_tank"])
    return turns + end_admittance(hz, parameters, "tank") / 2


def drain_ends(hz, coil):
    """The ends of both gate coils at the drains, in series across the tank."""
    return end_admittance(hz, coil, "drain") / 2


def gate_path_admittance(hz, coil, resistance, gate_capacitance):
    """Both gate paths in series across the tank. Each is the gate coil's series arm with
    resistance in it, then the gate node with the coil's end and the gate capacitance."""
    w = 2 * np.pi * np.asarray(hz, dtype=float)
    arm = coil_admittance(hz, coil["l_gate"], resistance, coil["c_gate_coil"])
    gate = end_admittance(hz, coil, "gate") + 1j * w * gate_capacitance
    return 0.5 / (1 / arm + 1 / gate)


# FITS

def coil_points(hz, admittance):
    hz = np.asarray(hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hz.size < 3 or admittance.shape != hz.shape:
        raise FitError("a coil needs its admittance at three frequencies or more")
    if not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise FitError("coil admittance holds zero, NaN or inf")
    return hz, admittance


def fit_coil(hz, admittance):
    """Series L and R with C across, from the admittance at three or more frequencies."""
    hz, admittance = coil_points(hz, admittance)
    middle = hz.size // 2
    impedance = 1 / admittance[middle]
    guess = np.array([impedance.imag / (2 * np.pi * hz[middle]), impedance.real, 0.0])
    if not guess[0] > 0:
        raise FitError("the coil is not inductive")
    scale = np.array([guess[0], max(abs(guess[1]), 1e-3), 1e-15])

    def residual(x):
        model = coil_admittance(hz, *(x * scale))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, guess / scale, x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    inductance, resistance, capacitance = result.x * scale
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > COIL_MISFIT:
        raise FitError(f"the coil is no series RL with C across (misfit {misfit:.2g})")
    if not (inductance > 0 and resistance >= 0 and capacitance >= -1e-18):
        raise FitError(f"coil fit out of range: L {inductance}, R {resistance}, C {capacitance}")
    return float(inductance), float(resistance), float(max(capacitance, 0.0))


def fit_substrate(hz, admittance):
    """Oxide capacitance, substrate resistance and substrate capacitance of a coil end,
    from its admittance at three or more frequencies."""
    hz, admittance = coil_points(hz, admittance)
    s = 2j * np.pi * hz

    # Y (1 + b s) = a1 s + a2 s^2 is linear in a1, a2 and b, and gives the start
    columns = np.column_stack((s, s ** 2, -s * admittance)) / np.abs(admittance)[:, None]
    scale = np.max(np.abs(columns), axis=0)
    target = admittance / np.abs(admittance)
    solution, *_ = np.linalg.lstsq(np.vstack(((columns / scale).real, (columns / scale).imag)),
                                   np.concatenate((target.real, target.imag)), rcond=None)
    first, second, pole = solution / scale
    oxide = first
    delay = second / first
    resistance = (pole - delay) / oxide
    guess = np.array([oxide, resistance, delay / resistance])
    if not np.all(guess > 0):
        raise FitError(f"the coil end is no oxide capacitance over a lossy substrate ({guess})")

    def residual(x):
        error = (substrate_admittance(hz, *(x * guess)) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.ones(3), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    oxide, resistance, capacitance = result.x * guess
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > COIL_MISFIT:
        raise FitError(f"the coil end is no oxide capacitance over a lossy substrate (misfit {misfit:.2g})")
    if not (oxide > 0 and resistance > 0 and capacitance >= 0):
        raise FitError(f"coil end fit out of range: C ox {oxide}, R sub {resistance}, C sub {capacitance}")
    return float(oxide), float(resistance), float(capacitance)


def fit_coils(hz, measured):
    """Parameters of both coils, and the gate coil's series resistance, from the
    admittances of coils_deck (measured maps each of COIL_PARTS to them)."""
    parameters = {}
    for end, part in (("tank", "tank_ends"), ("drain", "drain_end"), ("gate", "gate_end")):
        found = fit_substrate(hz, measured[part])
        parameters |= dict(zip((f"c_ox_{end}", f"r_sub_{end}", f"c_sub_{end}"), found))
    turns = np.asarray(measured["tank"], dtype=complex) - end_admittance(hz, parameters, "tank") / 2
    parameters |= dict(zip(("l_tank", "r_tank", "c_tank"), fit_coil(hz, turns)))
    inductance, resistance, capacitance = fit_coil(hz, measured["gate"])
    parameters |= {"l_gate": inductance, "c_gate_coil": capacitance}
    return parameters, resistance


def fit_tail(currents):
    """Fixed current and the three binary legs, from the current at codes 0 to 7."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (8,) or not np.all(np.isfinite(currents)):
        raise FitError("the tail needs one finite current at each of codes 0 to 7")
    if np.any(np.diff(currents) <= 0) or currents[0] <= 0:
        raise FitError(f"tail current does not rise with the code: {currents}")
    design = np.array([[1.0, *reversed(bits(code, 3))] for code in range(8)])
    solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
    misfit = float(np.max(np.abs(design @ solution - currents) / currents))
    return {"i_fixed": solution[0], "i_bit0": solution[1], "i_bit1": solution[2], "i_bit2": solution[3]}, misfit


PAIRS = [(low, high) for low in range(5) for high in range(low + 1, 5)]


def fit_bank(admittances, hz):
    """Capacitance that each bit and each pair of bits adds, and the conductance of each bit.

    admittances maps every code 0 to 31 to the tank's admittance at hz. Returns the
    parameters and the largest capacitance misfit over the codes, in F.
    """
    missing = [code for code in range(32) if code not in admittances]
    if missing:
        raise FitError(f"no bank admittance at codes {missing}")
    w = 2 * np.pi * hz
    step = np.array([admittances[code] - admittances[0] for code in range(1, 32)])
    if not np.all(np.isfinite(step)):
        raise FitError("bank admittance holds NaN or inf")
    on = np.array([[(code >> bit) & 1 for bit in range(5)] for code in range(1, 32)], dtype=float)
    both = np.array([[row[low] * row[high] for low, high in PAIRS] for row in on])
    design = np.hstack((on, both))
    capacitance, *_ = np.linalg.lstsq(design, step.imag / w, rcond=None)
    conductance, *_ = np.linalg.lstsq(on, step.real, rcond=None)
    misfit = float(np.max(np.abs(design @ capacitance - step.imag / w)))
    parameters = {}
    for bit in range(5):
        if not capacitance[bit] > 0:
            raise FitError(f"bit {bit} adds no capacitance ({capacitance[bit]:.3g} F)")
        parameters[f"c_bit{bit}"] = float(capacitance[bit])
        parameters[f"g_bit{bit}"] = float(max(conductance[bit], 0.0))
    for (low, high), value in zip(PAIRS, capacitance[5:]):
        parameters[f"c_pair{low}{high}"] = float(value)
    return parameters, misfit


def fit_gate_path(hz, susceptance, coil, resistance):
    """Drain capacitance, gate capacitance and gate path resistance that meet the
    susceptance at three frequencies. coil holds the gate coil's parameters and
    resistance its own series resistance."""
    hz = np.asarray(hz, dtype=float)
    w = 2 * np.pi * hz
    # The gate path must stay below its series resonance at the highest frequency.
    ceiling = (1 / (w[2] ** 2 * coil["l_gate"]) - coil["c_gate_coil"]
               - end_admittance(hz[2], coil, "gate").imag / w[2])
    if not ceiling > 0:
        raise FitError("the gate coil resonates below the drive frequency")
    trial_cg = np.linspace(0.0, ceiling, 401)[1:]

    def ends(r):
        # cd and cg that meet the lowest and highest frequency, or None
        def mismatch(cg):
            b = gate_path_admittance(hz[[0, 2]], coil, r, cg).imag
            drain = (susceptance[[0, 2]] - b) / w[[0, 2]]
            return drain[0] - drain[1]

        # With the path's loss the mismatch turns back near the resonance, so the
        # root is the first sign change from below.
        signs = np.array([mismatch(cg) for cg in trial_cg]) > 0
        if signs[0] or not signs.any():
            return None
        first = int(np.argmax(signs))
        cg = brentq(mismatch, trial_cg[first - 1], trial_cg[first], xtol=1e-22, rtol=1e-12)
        cd = (susceptance[0] - gate_path_admittance(hz[0], coil, r, cg).imag) / w[0]
        return cd, cg

    def middle(r):
        cd, cg = ends(r)
        model = w[1] * cd + gate_path_admittance(hz[1], coil, r, cg).imag
        return (model - susceptance[1]) / w[1]

    # wide enough for a gate path whose resonance sits 1.3 times the carrier, where the
    # middle frequency is met far from the coil's own resistance
    trial_r = [r for r in np.linspace(0.02, 4.0, 200) * resistance if ends(r) is not None]
    signs = [middle(r) > 0 for r in trial_r]
    change = [index for index in range(len(trial_r) - 1) if signs[index] != signs[index + 1]]
    if not change:
        raise FitError("no gate path resistance meets the middle frequency")
    # of several roots, the one nearest the coil's own resistance
    index = min(change, key=lambda index: abs(trial_r[index] - resistance))
    r = brentq(middle, trial_r[index], trial_r[index + 1], xtol=1e-9, rtol=1e-12)
    cd, cg = ends(r)
    if not cd > 0:
        raise FitError(f"drain capacitance {cd} is not positive")
    return float(cd), float(cg), float(r)


def fit_core(points, coil, resistance, i_code4):
    """Drain and gate capacitance, gate path resistance and the pair's in-phase current
    from driven runs.

    points maps (drive Vpp, Hz) to (measured Vpp, admittance) at two drives and three
    frequencies. coil holds the gate coil's parameters and resistance its own series
    resistance. The gate coils' ends at the drains come off first. At each drive the gate
    path then meets the susceptance at the three frequencies, and the pair's current,
    taken as linear in the gate path's conductance, is fitted to the conductance. Returns
    the model's parameters and the largest misfit of that current, over the tail current.
    """
    drives = sorted({drive for drive, _ in points})
    freqs = np.array(sorted({hz for _, hz in points}))
    if len(drives) != 2 or len(freqs) != 3 or len(points) != 6:
        raise FitError("the core fit needs two drives at each of three frequencies")
    if not i_code4 > 0:
        raise FitError(f"tail current {i_code4} is not positive")
    parameters = {}
    misfit = 0.0

    for drive, tag in zip(drives, ("lo", "hi")):
        measured = []
        for hz in freqs:
            vpp, y = points[(drive, hz)]
            measured.append((vpp, y - drain_ends(hz, coil)))
        cd, cg, r = fit_gate_path(freqs, np.array([y.imag for _, y in measured]), coil, resistance)
        gate_g = gate_path_admittance(freqs, coil, r, cg).real

        # pair current over tail current at each frequency, on a line in the gate conductance
        fund = np.array([-(y.real - g) * vpp / 2 / i_code4 for (vpp, y), g in zip(measured, gate_g)])
        slope, intercept = np.polyfit(gate_g, fund, 1)
        misfit = max(misfit, float(np.max(np.abs(intercept + slope * gate_g - fund))))
        parameters |= {f"cd_{tag}": cd, f"cg_{tag}": cg, f"r_gate_{tag}": r,
                       f"vpp_{tag}": float(np.mean([vpp for vpp, _ in measured])),
                       f"fund_{tag}": float(intercept), f"fund_gate_{tag}": float(slope)}
    return parameters, misfit


def core_admittance(parameters, hz, vpp):
    """The fitted core's admittance at tail code 4, the gate coils' ends at the drains
    left out: susceptance and in-phase current of the fit at each drive, linear in vpp
    between the two."""
    share = (vpp - parameters["vpp_lo"]) / (parameters["vpp_hi"] - parameters["vpp_lo"])
    susceptance = []
    current = []
    for tag in ("lo", "hi"):
        gate = gate_path_admittance(hz, parameters, parameters[f"r_gate_{tag}"], parameters[f"cg_{tag}"])
        susceptance.append(2 * np.pi * hz * parameters[f"cd_{tag}"] + gate.imag)
        fund = parameters[f"fund_{tag}"] + parameters[f"fund_gate_{tag}"] * gate.real
        current.append(parameters["i_code4"] * fund - parameters[f"vpp_{tag}"] / 2 * gate.real)
    in_phase = current[0] + share * (current[1] - current[0])
    return -2 * in_phase / vpp + 1j * (susceptance[0] + share * (susceptance[1] - susceptance[0]))


def fit_low_tail(points, parameters):
    """Drain capacitance added and conductance ratio at the low tail code, against the
    fitted core at tail code 4, from driven runs at one frequency and the two drives.

    points maps the drive Vpp to (Hz, measured Vpp, admittance). Returns the model's parameters.
    """
    if sorted(points) != sorted(DRIVE_VPP):
        raise FitError(f"the low tail code needs a driven run at each of {DRIVE_VPP} Vpp")
    found = {}
    for drive, tag in zip(DRIVE_VPP, ("lo", "hi")):
        hz, vpp, y = points[drive]
        y = y - drain_ends(hz, parameters)
        # the code-4 core at this run's own amplitude, which differs from the fit's by a few mV
        reference = core_admittance(parameters, hz, vpp)
        if not reference.real < 0:
            raise FitError(f"the core at tail code {TAIL_CODE} has no negative conductance at {vpp:.3g} Vpp")
        ratio = y.real / reference.real
        if not ratio > 0:
            raise FitError(f"the core at tail code {LOW_TAIL_CODE} has no negative conductance at {vpp:.3g} Vpp")
        found[f"dcd_{tag}"] = float((y.imag - reference.imag) / (2 * np.pi * hz))
        found[f"ratio_{tag}"] = float(ratio)
    return found


# PARAMETER SETS

def model_parameters(source=SOURCE):
    """Names of the parameters that model/kosvel.va declares."""
    try:
        text = source.read_text()
    except OSError as error:
        raise FitError(f"{source}: cannot read ({error.strerror})") from None
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=", text, re.M)
    if not names:
        raise FitError(f"{source} declares no parameters")
    return set(names)


def check_parameters(parameters, source=SOURCE):
    """A parameter set must be numbers, name only the model's parameters and give every fitted one."""
    if not isinstance(parameters, dict):
        raise FitError("a parameter set is a table of names and numbers")
    known = model_parameters(source)
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise FitError(f"the model has no parameter {', '.join(unknown)}")
    missing = [name for name in FITTED if name not in parameters]
    if missing:
        raise FitError(f"parameter set lacks {', '.join(missing)}")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"parameter {name} = {value!r} is not a finite number")
    return parameters


def read_parameters(path, source=SOURCE):
    try:
        parameters = json.loads(Path(path).read_text())
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return check_parameters(parameters, source)


def write_parameters(path, parameters):
    Path(path).write_text(json.dumps(check_parameters(parameters), indent=1, sort_keys=True) + "\n")


# MODEL RUNS

def model_card(parameters, name="kv"):
    check_parameters(parameters)
    lines = [f"+ {key}={float(value)!r}" for key, value in sorted(parameters.items())]
    return "\n".join([f".model {name} kosvel_model", *lines])


def model_deck(parameters, cases, osdi, vlogic=1.2):
    """Operating point of one model instance per case (bank code, tail code, enable)."""
    lines = ["Kosvel model at fixed codes", model_card(parameters), f"Vhigh high 0 {vlogic}", "Vlow low 0 0"]
    for name, (bank, tail, enable) in cases.items():
        levels = ["high" if bit else "low" for bit in (enable, *bits(tail, 3), *bits(bank, 5))]
        lines.append(f"N{name} {' '.join(levels)} freq_{name} amp_{name} flag_{name} kv")
    lines += ["", ".control", f"pre_osdi {osdi}", "op"]
    for name in cases:
        for output in ("freq", "amp", "flag"):
            lines += [f"let {output}_{name}_out = v({output}_{name})", f"print {output}_{name}_out"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_model(parameters, cases, osdi, folder, name="model"):
    text = run(name, model_deck(parameters, cases, osdi), folder, kind="model")
    names = [f"{output}_{case}_out".lower() for case in cases for output in ("freq", "amp", "flag")]
    values = printed(text, names)
    return {case: (values[f"freq_{case}_out".lower()], values[f"amp_{case}_out".lower()]) for case in cases}


def compile_model(folder):
    osdi = folder / "kosvel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}: {result.stderr.strip()[-300:]}")
    return osdi


# BENCH

def fit(folder, vdd):
    """Every model parameter at this corner, from block runs."""
    figures = {}

    text = run("coils", coils_deck(), folder)
    count = len(COIL_HZ)
    values = printed(text, [name for part in COIL_PARTS for name in complex_names(part, count)])
    parameters, coil_ohm = fit_coils(COIL_HZ, {part: complex_points(values, part, count) for part in COIL_PARTS})
    coil = {name: parameters[name] for name in GATE_COIL}
    figures["gate_coil_ohm"] = coil_ohm

    text = run("tail", tail_deck(vdd), folder)
    currents = [printed(text, [f"itail_{code}"])[f"itail_{code}"] for code in range(8)]
    tail, misfit = fit_tail(currents)
    parameters |= tail
    parameters["i_code4"] = currents[TAIL_CODE]
    parameters["i_code0"] = currents[LOW_TAIL_CODE]
    figures["tail_fit_misfit_pct"] = misfit * 100

    text = run("bank", bank_deck(vdd), folder)
    values = printed(text, [name for code in range(32) for name in complex_names(f"bank{code}", 1)])
    admittances = {code: complex_points(values, f"bank{code}", 1)[0] for code in range(32)}
    bank, misfit = fit_bank(admittances, BANK_HZ)
    if misfit > BANK_MISFIT_FF * 1e-15:
        raise FitError(f"bits and pairs of bits miss the bank by {misfit * 1e15:.2f} fF")
    parameters |= bank
    parameters["f_bank"] = BANK_HZ
    figures["bank_fit_misfit_ff"] = misfit * 1e15
    middle = AC_HZ.index(BANK_HZ)

    text = run("loads", loads_deck(), folder)
    load = complex_points(printed(text, complex_names("load", len(AC_HZ))), "load", len(AC_HZ))[middle]
    parameters["c_load"] = load.imag / (2 * np.pi * BANK_HZ)
    parameters["g_load"] = load.real

    points = {}
    for hz in DRIVE_HZ:
        for drive in DRIVE_VPP:
            name = f"driven_{hz / 1e6:.0f}mhz_{drive * 1000:.0f}mvpp"
            run(name, driven_deck(hz, drive, f"{name}.txt"), folder)
            points[(drive, hz)] = driven_admittance(read_wrdata(folder / f"{name}.txt"), hz)
    core, misfit = fit_core(points, coil, coil_ohm, parameters["i_code4"])
    parameters |= core
    figures["pair_fit_misfit"] = misfit

    # The capacitance at the low tail code is put on the drains, since one frequency
    # cannot part it between drains and gates.
    middle_hz = DRIVE_HZ[1]
    low = {}
    for drive in DRIVE_VPP:
        name = f"driven_{middle_hz / 1e6:.0f}mhz_{drive * 1000:.0f}mvpp_t{LOW_TAIL_CODE}"
        run(name, driven_deck(middle_hz, drive, f"{name}.txt", tail=LOW_TAIL_CODE), folder)
        low[drive] = (middle_hz, *driven_admittance(read_wrdata(folder / f"{name}.txt"), middle_hz))
    parameters |= fit_low_tail(low, parameters)
    return parameters, figures


def transistor_run(folder, bank):
    name = f"transistors_b{bank:02d}"
    text = fixed_deck(bank, TAIL_CODE, RUN_STOP, "2p", RUN_SEED_MV, f"{name}.txt", enable="high")
    run(name, text, folder, kind="transistor")
    wave = read_wrdata(folder / f"{name}.txt")
    vd = wave["v(outp)"] - wave["v(outn)"]
    ghz = frequency(wave["time"], vd, *RUN_WINDOW, min_cycles=RUN_CYCLES) / 1e9
    vpp = amplitude_vpp(wave["time"], vd, *RUN_WINDOW, min_cycles=RUN_CYCLES)
    return ghz, vpp


def error_pct(model_ghz, transistor_ghz):
    if not (transistor_ghz > 0 and model_ghz > 0):
        raise FitError(f"frequencies must be positive ({model_ghz}, {transistor_ghz})")
    return (model_ghz / transistor_ghz - 1) * 100


def largest_error(errors):
    """Code and magnitude of the largest error, in percent."""
    code, value = worst(errors)
    return code, abs(value)


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def bench(folder, corner, vdd, sweep=None):
    osdi = compile_model(folder)
    parameters, figures = fit(folder, vdd)
    write_parameters(folder / "model_parameters.json", parameters)

    codes = BENCH_CODES.get(corner, OTHER_CODES)
    model = run_model(parameters, {f"b{code:02d}": (code, TAIL_CODE, 1) for code in codes}, osdi, folder)
    errors = {}
    rows = []
    for code in codes:
        model_ghz, model_vpp = model[f"b{code:02d}"]
        transistor_ghz, transistor_vpp = transistor_run(folder, code)
        errors[code] = error_pct(model_ghz, transistor_ghz)
        figures[f"freq_error_pct_b{code:02d}"] = errors[code]
        figures[f"model_ghz_b{code:02d}"] = model_ghz
        figures[f"transistor_ghz_b{code:02d}"] = transistor_ghz
        figures[f"model_vpp_b{code:02d}"] = model_vpp
        figures[f"transistor_vpp_b{code:02d}"] = transistor_vpp
        rows.append((code, f"{model_ghz:.6f}", f"{transistor_ghz:.6f}", f"{errors[code]:.4f}"))
    worst_code, figures["freq_error_pct"] = largest_error(errors)
    figures["worst_bank_code"] = worst_code

    if sweep is not None:
        sweep = ROOT / sweep
        write_csv(sweep / f"{corner}_points.csv", ("bank_code", "model_ghz", "transistor_ghz", "error_pct"), rows)
        banks = run_model(parameters, {f"b{code:02d}": (code, TAIL_CODE, 1) for code in range(32)}, osdi, folder,
                          name="model_bank_sweep")
        freqs = {code: banks[f"b{code:02d}"][0] for code in range(32)}
        write_csv(sweep / f"{corner}_bank.csv", ("bank_code", "freq_ghz"),
                  [(code, f"{freqs[code]:.6f}") for code in range(32)])
        bank = nearest_code(freqs, TARGET_GHZ)
        tails = run_model(parameters, {f"t{code}": (bank, code, 1) for code in range(8)}, osdi, folder,
                          name="model_tail_sweep")
        write_csv(sweep / f"{corner}_tail.csv", ("tail_code", "amp_vpp"),
                  [(code, f"{tails[f't{code}'][1]:.5f}") for code in range(8)])
        figures["sweep_bank_code"] = bank

    for name in FITTED:
        figures[f"fit_{name}"] = parameters[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kosvel.model")
    parser.add_argument("--sweep", metavar="DIR", help="also write the model's whole code sweep as CSV files in DIR")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = bench(folder, corner, vdd, options.sweep)
    except (SimulationError, FitError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
        for kind, seconds in CPU.items():
            print(f"cpu_s_{kind} = {seconds:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
