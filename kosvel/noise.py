import math
import os
import sys
from pathlib import Path

import numpy as np

from kosvel.measure import MeasureError, frequency, settled_amplitude_vpp
from kosvel.trim import (ROOT, VTHR, SimulationError, child_cpu, differential, fixed_deck, run_ngspice,
                          simulate)

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6

# Bank and tail codes that the trim chose on the re-centred core, in the trim runs at each
# corner recorded in doc/datasheet.md. Benches share no results, so the codes are held here.
TRIMMED = {"typical": (11, 1), "slow_cold": (7, 1), "fast_hot": (15, 2)}

# Amplitude run: charge for about the final swing on the tank. The tail's gate line
# rises for about 20 ns as the oscillation settles, so the window opens at 20 ns.
KICK_MV = 390
AMPLITUDE_STOP = 36e-9
AMPLITUDE_WINDOW = (20e-9, 36e-9)
AMPLITUDE_CYCLES = 30

# Phasor sweeps around the carrier
SWEEP_SPAN = 0.2
SWEEP_POINTS = 161

# The kit's rppd and rhigh are OSDI devices. The bench stops if their .noise
# departs from 4kT Re(Z), because F would then miss their share.
RESISTOR_TOLERANCE = 0.05


# FILES

def read_sweep(path, scale="frequency"):
    """Read an ngspice wrdata file of real vectors (wr_singlescale, wr_vecnames) into arrays."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    names = rows[0]
    if names[0] != scale:
        raise MeasureError(f"{path}: header starts with {names[0]!r}, not {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name (a complex vector?)")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, need at least 2")
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: NaN or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} is not strictly increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


# TANK FIGURES

def _at(freq, values, f0):
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:.6g} Hz lies outside the sweep [{freq[0]:.6g}, {freq[-1]:.6g}]")
    return float(np.interp(f0, freq, values))


def loaded_q(freq, susceptance, conductance, f0):
    """Q = f0 / (2 G) dB/df at f0, from the tank's susceptance and its loss conductance."""
    freq = np.asarray(freq, dtype=float)
    slope = _at(freq, np.gradient(np.asarray(susceptance, dtype=float), freq), f0)
    if not conductance > 0:
        raise MeasureError(f"loss conductance {conductance:.4g} S is not positive")
    if not slope > 0:
        raise MeasureError(f"susceptance falls with frequency at {f0:.6g} Hz (slope {slope:.4g} S/Hz)")
    return f0 * slope / (2 * conductance)


def resonance(freq, susceptance):
    """Frequency where the susceptance rises through zero, nearest the middle of the sweep."""
    freq = np.asarray(freq, dtype=float)
    b = np.asarray(susceptance, dtype=float)
    index = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if index.size == 0:
        raise MeasureError("the susceptance does not rise through zero in the sweep")
    roots = freq[index] - b[index] * (freq[index + 1] - freq[index]) / (b[index + 1] - b[index])
    middle = (freq[0] + freq[-1]) / 2
    return float(roots[np.argmin(np.abs(roots - middle))])


def noise_factor(noise_v2, impedance2, conductance, temp_k):
    """Noise current density that drives the tank over the thermal noise of its loss, 4kTG."""
    if not (noise_v2 > 0 and impedance2 > 0):
        raise MeasureError(f"noise {noise_v2:.4g} V2/Hz or |Z|2 {impedance2:.4g} is not positive")
    if not (conductance > 0 and temp_k > 0):
        raise MeasureError(f"conductance {conductance:.4g} S or temperature {temp_k:.4g} K is not positive")
    return noise_v2 / impedance2 / (4 * BOLTZMANN * temp_k * conductance)


def thermal_ratio(noise_v2, resistance, temp_k, name="resistor"):
    """Noise over 4kT Re(Z) of a one-port, at the point farthest from 1; refused beyond the tolerance."""
    noise_v2 = np.asarray(noise_v2, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if noise_v2.size == 0 or noise_v2.shape != resistance.shape:
        raise MeasureError(f"{name}: noise and resistance differ in shape or are empty")
    if not (np.all(resistance > 0) and temp_k > 0):
        raise MeasureError(f"{name}: resistance or temperature is not positive")
    ratio = noise_v2 / (4 * BOLTZMANN * temp_k * resistance)
    worst = float(ratio[np.argmax(np.abs(ratio - 1))])
    if not abs(worst - 1) <= RESISTOR_TOLERANCE:
        raise MeasureError(f"{name} gives {worst:.4g} of its thermal noise in .noise")
    return worst


def tank_power(vpp, conductance):
    """Power in the loss conductance for a differential sine of vpp peak to peak."""
    if not (vpp > 0 and conductance > 0):
        raise MeasureError(f"amplitude {vpp:.4g} Vpp or conductance {conductance:.4g} S is not positive")
    return conductance * (vpp / 2) ** 2 / 2


def leeson_dbc(f0, offset, q, factor, power, temp_k):
    """Leeson: 10 log10((2 F k T / Ps) (1 + (f0 / (2 Q df))^2)), in dBc/Hz."""
    for name, value in (("f0", f0), ("offset", offset), ("Q", q), ("F", factor), ("Ps", power), ("T", temp_k)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} is not a positive number")
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / power * (1 + (f0 / (2 * q * offset)) ** 2))


def estimate(sweep, noise, f0, vpp, temp_k, offset=OFFSET_HZ):
    """Leeson's estimate and its parts from the phasor sweeps and the transient's f0 and amplitude.

    sweep holds the differential impedance of the biased copy (za_re, za_im) and of the
    copy with its tail off (zb_re, zb_im), and the gate coils' loss seen at the tank in each
    (gate_on, gate_off). noise holds onoise_spectrum at the biased copy's tank, on the same
    frequencies.
    """
    freq = sweep["frequency"]
    if noise["frequency"].shape != freq.shape or not np.allclose(noise["frequency"], freq, rtol=1e-9):
        raise MeasureError("the noise and impedance sweeps have different frequencies")

    za = sweep["za_re"] + 1j * sweep["za_im"]
    zb = sweep["zb_re"] + 1j * sweep["zb_im"]
    if np.any(np.abs(za) == 0) or np.any(np.abs(zb) == 0):
        raise MeasureError("an impedance of zero in the sweep")
    ya = 1 / za
    yb = 1 / zb

    # The pair-off copy's gate coils see the wrong gate swing, so their loss is swapped for the biased one.
    loss = _at(freq, yb.real - sweep["gate_off"] + sweep["gate_on"], f0)

    # Q comes from the pair-off copy, whose resonance lies near the carrier. The biased copy
    # holds the operating point's larger gate capacitance and resonates several percent lower.
    q = loaded_q(freq, yb.imag, loss, f0)
    factor = noise_factor(_at(freq, noise["onoise_spectrum"] ** 2, f0), _at(freq, np.abs(za) ** 2, f0),
                          loss, temp_k)
    power = tank_power(vpp, loss)
    return {
        "pn_1mhz_dbc": leeson_dbc(f0, offset, q, factor, power, temp_k),
        "noise_factor": factor,
        "loaded_q": q,
        "tank_power_mw": power * 1e3,
        "f0_ghz": f0 / 1e9,
        "amp_vpp": vpp,
        "loss_ms": loss * 1e3,
        "tank_resonance_ghz": resonance(freq, yb.imag) / 1e9,
        "loaded_q_biased": loaded_q(freq, ya.imag, loss, f0),
        "small_signal_ghz": resonance(freq, ya.imag) / 1e9,
    }


# DECKS

def includes(title):
    return f"""{title}
.include "{os.environ["SIGNOFF_HEADER"]}"
.include "{os.environ["SIGNOFF_NETLIST"]}"
"""


def resistor_deck():
    return includes("Kosvel resistor noise: rppd and rhigh against 4kT Re(Z)") + """
* each resistor carries a little DC and is read as a one-port driven by 1 A of AC
Vdd vdd 0 {vdd}
Ip vdd p 10u ac 1
Ih vdd h 1u ac 1
XRP p 0 0 rppd w=1u l=4u
XRH h 0 0 rhigh w=0.5u l=40u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 3 2.2e9 2.6e9
let rppd_re = real(v(p))
let rhigh_re = real(v(h))
wrdata resistors_ac.txt rppd_re rhigh_re
noise v(p) Ip lin 3 2.2e9 2.6e9
setplot noise1
let rppd_v2 = onoise_spectrum^2
wrdata rppd_noise.txt rppd_v2
noise v(h) Ih lin 3 2.2e9 2.6e9
setplot noise3
let rhigh_v2 = onoise_spectrum^2
wrdata rhigh_noise.txt rhigh_v2
.endc
.end
"""


def tank_deck(bank, tail, start, stop):
    bits = {f"b{bit}": (bank >> bit) & 1 for bit in range(5)}
    bits.update({f"t{bit}": (tail >> bit) & 1 for bit in range(3)})
    values = " ".join(f"{name}={value}" for name, value in bits.items())
    # Power in a gate coil's series arm and in its substrate at both ends
    def gate(copy, side):
        coil = f"x{copy}.xdut.xosc.xlg{side}.xs"
        return (f"real((v({coil}.m)-v(x{copy}.xdut.xosc.g{side}))*conj(l.{coil}.l1#branch))"
                f" + mag(v({coil}.sa))^2/@r.{coil}.rsa[resistance]"
                f" + mag(v({coil}.sb))^2/@r.{coil}.rsb[resistance]")
    sweep = f"lin {SWEEP_POINTS} {start:.6g} {stop:.6g}"
    return includes(f"Kosvel tank noise, bank {bank}, tail {tail}") + f""".include "{ROOT}/circuits/kosvel_oscillator.spice"
.include "{ROOT}/circuits/kosvel.spice"
.param vthr={VTHR} {values}
.include "{ROOT}/benches/noise_copy.spice"

* Each tank is driven by 1 A of AC current, so its differential voltage is Z.
* COPY A, TRIMMED CODES
XA pa na itaila kosvel_noise_copy
Iaca na pa dc 0 ac 1

* COPY B, TAIL REFERENCE OFF
XB pb nb 0 kosvel_noise_copy
Iacb nb pb dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
ac {sweep}
let za = v(pa)-v(na)
let zb = v(pb)-v(nb)
let za_re = real(za)
let za_im = imag(za)
let zb_re = real(zb)
let zb_im = imag(zb)
let gate_on = ({gate("a", "p")} + {gate("a", "n")})/abs(za)^2
let gate_off = ({gate("b", "p")} + {gate("b", "n")})/abs(zb)^2
wrdata tank_ac.txt za_re za_im zb_re zb_im gate_on gate_off
noise v(pa,na) Iaca {sweep}
setplot noise1
wrdata tank_noise.txt onoise_spectrum
.endc
.end
"""


# STEPS

def check_resistors(folder, temp_k):
    run_ngspice("resistors", resistor_deck(), folder)
    ac = read_sweep(folder / "resistors_ac.txt")
    ratios = {}
    for name in ("rppd", "rhigh"):
        noise = read_sweep(folder / f"{name}_noise.txt")
        if noise["frequency"].shape != ac["frequency"].shape or not np.allclose(noise["frequency"],
                                                                              ac["frequency"], rtol=1e-9):
            raise MeasureError(f"{name}: the noise and impedance sweeps have different frequencies")
        ratios[f"{name}_noise_ratio"] = thermal_ratio(noise[f"{name}_v2"], ac[f"{name}_re"], temp_k, name)
    return ratios


def amplitude(folder, bank, tail):
    wave = simulate("amplitude", fixed_deck(bank, tail, AMPLITUDE_STOP, "2p", KICK_MV, "amplitude.txt",
                                            enable="high", charge=True), folder)
    t = wave["time"]
    vd = differential(wave)
    f0 = frequency(t, vd, *AMPLITUDE_WINDOW, min_cycles=AMPLITUDE_CYCLES)
    vpp = settled_amplitude_vpp(t, vd, *AMPLITUDE_WINDOW, min_cycles=AMPLITUDE_CYCLES)
    return f0, vpp


def phase_noise(folder, corner, temp_k):
    if corner not in TRIMMED:
        raise MeasureError(f"no trimmed codes held for corner {corner}")
    bank, tail = TRIMMED[corner]
    figures = {"bank_code": bank, "tail_code": tail}
    figures.update(check_resistors(folder, temp_k))

    f0, vpp = amplitude(folder, bank, tail)
    run_ngspice("tank", tank_deck(bank, tail, f0 * (1 - SWEEP_SPAN), f0 * (1 + SWEEP_SPAN)), folder)
    sweep = read_sweep(folder / "tank_ac.txt")
    noise = read_sweep(folder / "tank_noise.txt")
    figures.update(estimate(sweep, noise, f0, vpp, temp_k))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        figures = phase_noise(folder, corner, temp_k)
    except (SimulationError, MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
    print("Leeson estimate (model) from .noise and .ac at the operating point, amplitude from a transient")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
