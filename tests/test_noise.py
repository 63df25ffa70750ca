import math
from pathlib import Path

import numpy as np
import pytest

from kosvel import noise
from kosvel.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KT4 = 4 * noise.BOLTZMANN * 300.0


# PARALLEL RLC TANK
# R 300 ohm, C 1.7 pF, L for 2.44 GHz: Q = 2 pi f0 R C = 7.819

F0 = 2.44e9
R = 300.0
C = 1.7e-12
L = 1 / ((2 * math.pi * F0) ** 2 * C)
FREQ = np.linspace(2.2e9, 2.7e9, 201)


def susceptance(freq):
    omega = 2 * math.pi * freq
    return omega * C - 1 / (omega * L)


def sweeps(pair_ms=10.0, gate_on=0.8e-3, gate_off=0.5e-3, factor=4.0):
    """Biased copy with a pair of -pair_ms, pair-off copy whose gate coils read gate_off."""
    b = susceptance(FREQ)
    ya = 1 / R - pair_ms * 1e-3 + 1j * b
    yb = 1 / R - gate_on + gate_off + 1j * b
    za = 1 / ya
    zb = 1 / yb
    ones = np.ones_like(FREQ)
    sweep = {"frequency": FREQ, "za_re": za.real, "za_im": za.imag, "zb_re": zb.real, "zb_im": zb.imag,
             "gate_on": gate_on * ones, "gate_off": gate_off * ones}
    current = factor * KT4 / R
    spectrum = {"frequency": FREQ.copy(), "onoise_spectrum": np.sqrt(current) * np.abs(za)}
    return sweep, spectrum


# LEESON

def test_leeson_known_answer():
    # Q 8, 0.23 mW in the tank, F 2, 300 K: -117.76 dBc/Hz at 1 MHz from 2.44 GHz
    assert noise.leeson_dbc(2.44e9, 1e6, 8, 2, 0.23e-3, 300) == pytest.approx(-117.759, abs=0.01)


def test_leeson_moves_the_right_way():
    base = noise.leeson_dbc(2.44e9, 1e6, 8, 2, 0.23e-3, 300)
    assert noise.leeson_dbc(2.44e9, 1e6, 8, 4, 0.23e-3, 300) - base == pytest.approx(3.01, abs=0.01)
    assert noise.leeson_dbc(2.44e9, 1e6, 8, 2, 0.46e-3, 300) - base == pytest.approx(-3.01, abs=0.01)
    assert noise.leeson_dbc(2.44e9, 1e6, 16, 2, 0.23e-3, 300) - base == pytest.approx(-6.02, abs=0.01)
    assert noise.leeson_dbc(2.44e9, 2e6, 8, 2, 0.23e-3, 300) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("argument", range(6))
def test_leeson_refuses_a_non_positive_part(argument):
    values = [2.44e9, 1e6, 8, 2, 0.23e-3, 300]
    for bad in (0.0, -1.0, float("nan")):
        values[argument] = bad
        with pytest.raises(MeasureError):
            noise.leeson_dbc(*values)


# TANK POWER AND Q

def test_tank_power_of_a_peak_to_peak_swing():
    # 0.78 Vpp across 330 ohm: 0.39 V peak, 0.2305 mW
    assert noise.tank_power(0.78, 1 / 330) == pytest.approx(0.23045e-3, rel=1e-4)


def test_tank_power_refuses_no_swing():
    with pytest.raises(MeasureError):
        noise.tank_power(0.0, 1 / 330)
    with pytest.raises(MeasureError):
        noise.tank_power(0.78, -1 / 330)


def test_loaded_q_of_a_parallel_tank():
    assert noise.loaded_q(FREQ, susceptance(FREQ), 1 / R, F0) == pytest.approx(7.819, rel=2e-3)


def test_loaded_q_refuses_a_falling_susceptance():
    # the imaginary part of an impedance falls where the admittance's rises
    with pytest.raises(MeasureError):
        noise.loaded_q(FREQ, -susceptance(FREQ), 1 / R, F0)


def test_loaded_q_refuses_a_carrier_outside_the_sweep():
    with pytest.raises(MeasureError):
        noise.loaded_q(FREQ, susceptance(FREQ), 1 / R, 2.8e9)


def test_resonance_of_a_parallel_tank():
    assert noise.resonance(FREQ, susceptance(FREQ)) == pytest.approx(F0, rel=1e-4)
    with pytest.raises(MeasureError):
        noise.resonance(FREQ, -susceptance(FREQ))


# NOISE FACTOR

def test_noise_factor_of_a_bare_resistor_is_one():
    z2 = 250.0 ** 2
    assert noise.noise_factor(KT4 / R * z2, z2, 1 / R, 300) == pytest.approx(1.0, rel=1e-9)


def test_noise_factor_with_a_pair():
    # gamma 2/3 and 12 mS add 2/3 * 0.012 * 300 = 2.4 to the resistor's 1
    z2 = 250.0 ** 2
    current = KT4 / R + KT4 * (2 / 3) * 12e-3
    assert noise.noise_factor(current * z2, z2, 1 / R, 300) == pytest.approx(3.4, rel=1e-9)


def test_noise_factor_refuses_zero_noise():
    with pytest.raises(MeasureError):
        noise.noise_factor(0.0, 250.0 ** 2, 1 / R, 300)


def test_thermal_ratio_reports_the_worst_point_in_both_orders():
    resistance = np.array([1000.0, 1000.0])
    thermal = KT4 * resistance
    assert noise.thermal_ratio(thermal * [1.01, 0.97], resistance, 300) == pytest.approx(0.97)
    assert noise.thermal_ratio(thermal * [0.97, 1.01], resistance, 300) == pytest.approx(0.97)


def test_thermal_ratio_refuses_a_silent_or_halved_resistor():
    resistance = np.array([1000.0, 1000.0])
    with pytest.raises(MeasureError):
        noise.thermal_ratio(np.zeros(2), resistance, 300)
    with pytest.raises(MeasureError):
        noise.thermal_ratio(KT4 * resistance / 2, resistance, 300)


# WHOLE ESTIMATE

def test_estimate_of_a_known_tank():
    sweep, spectrum = sweeps()
    figures = noise.estimate(sweep, spectrum, F0, 0.78, 300)
    assert figures["loss_ms"] == pytest.approx(1e3 / R, rel=1e-6)
    assert figures["noise_factor"] == pytest.approx(4.0, rel=1e-6)
    assert figures["loaded_q"] == pytest.approx(7.819, rel=2e-3)
    assert figures["tank_power_mw"] == pytest.approx(0.78 ** 2 / 8 / R * 1e3, rel=1e-6)
    assert figures["tank_resonance_ghz"] == pytest.approx(2.44, rel=1e-4)
    expected = noise.leeson_dbc(F0, 1e6, 7.819, 4.0, 0.78 ** 2 / 8 / R, 300)
    assert figures["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.02)


def test_estimate_refuses_swapped_copies():
    sweep, spectrum = sweeps()
    swapped = dict(sweep, za_re=sweep["zb_re"], za_im=sweep["zb_im"], zb_re=sweep["za_re"], zb_im=sweep["za_im"])
    with pytest.raises(MeasureError):
        noise.estimate(swapped, spectrum, F0, 0.78, 300)


def test_estimate_refuses_different_frequencies():
    sweep, spectrum = sweeps()
    spectrum["frequency"] = spectrum["frequency"] * 1.001
    with pytest.raises(MeasureError):
        noise.estimate(sweep, spectrum, F0, 0.78, 300)


# DECK

def test_tank_deck_codes_lsb_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = noise.tank_deck(13, 6, 2.2e9, 2.7e9)
    assert "b0=1 b1=0 b2=1 b3=1 b4=0 t0=0 t1=1 t2=1" in deck
    assert "XB pb nb 0 kosvel_noise_copy" in deck
    assert "noise v(pa,na) Iaca lin 161 2.2e+09 2.7e+09" in deck


# SWEEP FILES

def test_read_sweep_known_file():
    data = noise.read_sweep(CASES / "noise_sweep_known.txt")
    assert list(data) == ["frequency", "za_re", "za_im"]
    assert data["frequency"][1] == 2.4e9
    assert data["za_re"][1] == 300.0
    assert data["za_im"][0] == -20.0


@pytest.mark.parametrize("name", ["noise_sweep_garbled.txt", "noise_sweep_short_row.txt",
                                  "noise_sweep_complex.txt", "noise_sweep_time.txt",
                                  "noise_sweep_backwards.txt", "no_such_sweep.txt"])
def test_read_sweep_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        noise.read_sweep(CASES / name)
