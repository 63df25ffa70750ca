import math
from pathlib import Path

import numpy as np
import pytest

from kosvel.measure import (
    MeasureError,
    amplitude_vpp,
    crossings,
    cycle_vpp,
    envelope_ripple_pct,
    frequency,
    nearest_code,
    bracket_bank_code,
    pick_bank_code,
    read_wrdata,
    settle_time,
    settled_amplitude_vpp,
    smallest_envelope,
    spur_dbc,
    worst,
)

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
OMEGA = 2 * np.pi * F0
PERIOD = 1 / F0


def uneven_grid(stop, seed):
    # steps of 1 ps to 4 ps, as an ngspice transient takes them
    rng = np.random.default_rng(seed)
    times = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 4e-12, int(stop / 1e-12) + 10))))
    return np.append(times[times < stop], stop)


# CROSSINGS AND FREQUENCY

def test_frequency_on_uneven_grid():
    t = uneven_grid(60e-9, seed=1)
    for expected in (F0, F0 / 2):
        v = 0.3 * np.sin(2 * np.pi * expected * t + 0.3) + 0.05
        assert frequency(t, v, 10e-9, 60e-9) == pytest.approx(expected, rel=1e-5)


def test_frequency_fails_on_short_or_outside_window():
    t = uneven_grid(60e-9, seed=1)
    v = np.sin(OMEGA * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 40e-9, 50e-9)
    with pytest.raises(MeasureError):
        frequency(t, v, 10e-9, 61e-9)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 0.6), 10e-9, 60e-9)


def test_crossings_of_asymmetric_wave():
    # rises from -1 to 1 over 0.8 ns, falls back over 0.2 ns
    t = uneven_grid(10e-9, seed=2)
    phase = (t % 1e-9) / 1e-9
    v = np.where(phase < 0.8, -1 + 2 * phase / 0.8, 1 - 2 * (phase - 0.8) / 0.2)
    starts = np.arange(10) * 1e-9

    rising = crossings(t, v, level=0.5, edge="rising")
    falling = crossings(t, v, level=0.5, edge="falling")
    np.testing.assert_allclose(rising, starts + 0.6e-9, rtol=0, atol=1e-18)
    np.testing.assert_allclose(falling[:9], starts[:9] + 0.85e-9, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(t, v, level=-0.5, edge="falling")[:9], starts[:9] + 0.95e-9, rtol=0, atol=1e-18)

    with pytest.raises(MeasureError):
        crossings(t, v, edge="both")


def test_crossings_count_a_touch_of_the_level_never():
    t = np.arange(6.0)
    v = np.array([-1.0, 0.0, -1.0, 0.0, 1.0, 0.5])
    np.testing.assert_array_equal(crossings(t, v, edge="rising"), [3.0])
    assert crossings(t, v, edge="falling").size == 0


# AMPLITUDE AND SETTLING

A = 0.8
TAU = 20e-9
EDGE = 5e-9


def rising_sine(t, tau=TAU):
    elapsed = np.clip(t - EDGE, 0, None)
    return A / 2 * (1 - np.exp(-elapsed / tau)) * np.sin(OMEGA * elapsed)


@pytest.fixture(scope="module")
def start_up():
    t = uneven_grid(305e-9, seed=3)
    return t, rising_sine(t)


def test_cycle_vpp_follows_envelope(start_up):
    t, v = start_up
    mid, vpp = cycle_vpp(t, v, EDGE + 5e-9, 100e-9)
    np.testing.assert_allclose(vpp, A * (1 - np.exp(-(mid - EDGE) / TAU)), rtol=2e-3)
    assert np.all(np.diff(mid) == pytest.approx(PERIOD, rel=1e-3))


def test_amplitude_vpp(start_up):
    t, v = start_up
    assert amplitude_vpp(t, v, 250e-9, 300e-9) == pytest.approx(A, rel=2e-3)
    # whole cycles 35 to 38 after the edge lie inside the window
    mid = (np.arange(35, 39) + 0.5) * PERIOD
    early = np.mean(A * (1 - np.exp(-mid / TAU)))
    assert amplitude_vpp(t, v, EDGE + 14e-9, EDGE + 16e-9, min_cycles=4) == pytest.approx(early, rel=2e-3)
    with pytest.raises(MeasureError):
        amplitude_vpp(t, v, 250e-9, 255e-9)


def test_settle_time_matches_tau_ln10(start_up):
    t, v = start_up
    assert settle_time(t, v, EDGE) == pytest.approx(TAU * math.log(10), abs=PERIOD)
    assert settle_time(t, v, EDGE, tolerance=0.01) == pytest.approx(TAU * math.log(100), abs=PERIOD)
    assert settle_time(t, v, 200e-9) == 0.0


def test_envelope_ripple_reads_the_modulation_depth(start_up):
    t, v = start_up
    window = (150e-9, 300e-9)
    # 2% of amplitude modulation is 4% from the largest to the smallest cycle
    for depth in (0.02, 0.05):
        wobbling = v * (1 + depth * np.sin(2 * np.pi * t / 37e-9))
        assert envelope_ripple_pct(t, wobbling, *window) == pytest.approx(200 * depth, rel=0.05)
    assert envelope_ripple_pct(t, v, *window) < 0.1


def test_envelope_ripple_fails_on_a_short_window(start_up):
    t, v = start_up
    with pytest.raises(MeasureError):
        envelope_ripple_pct(t, v, 250e-9, 255e-9)
    with pytest.raises(MeasureError):
        envelope_ripple_pct(t, v, 290e-9, 400e-9)


def test_settle_time_fails_without_settling(start_up):
    t, v = start_up
    beating = v * (1 + 0.3 * np.sin(2 * np.pi * t / 20e-9))
    with pytest.raises(MeasureError):
        settle_time(t, beating, EDGE)
    with pytest.raises(MeasureError):
        settle_time(t, v, 285e-9)


def test_smallest_envelope_of_decaying_seed():
    t = uneven_grid(20e-9, seed=4)
    v = 1e-3 * np.exp(-t / 10e-9) * np.sin(OMEGA * t)
    smallest = smallest_envelope(t, v, 0.0, 20e-9, window=1e-9)
    assert smallest == pytest.approx(1e-3 * math.exp(-(19e-9 + PERIOD / 4) / 10e-9), rel=0.03)
    with pytest.raises(MeasureError):
        smallest_envelope(t, v, 0.0, 21e-9)


# SPURS

@pytest.fixture(scope="module")
def spectrum_grid():
    return uneven_grid(100e-9, seed=5)


def tank(t, differential_tones=(), common_tones=()):
    differential = 0.4 * np.sin(OMEGA * t) + 0.04 * np.sin(3 * OMEGA * t + 1.0)
    common = 0.6 + 0.05 * np.sin(2 * OMEGA * t + 0.5)
    for ratio, dbc in differential_tones:
        differential += 0.4 * 10 ** (dbc / 20) * np.sin(ratio * OMEGA * t + 0.2)
    for ratio, dbc in common_tones:
        common += 0.4 * 10 ** (dbc / 20) * np.sin(ratio * OMEGA * t + 0.7)
    return {"differential": differential, "common": common}


def test_spur_in_common_mode(spectrum_grid):
    t = spectrum_grid
    dbc, name, f_spur = spur_dbc(t, tank(t, common_tones=[(1.37, -40)]), F0, 0.0, 100e-9, "differential")
    assert dbc == pytest.approx(-40, abs=1)
    assert name == "common"
    assert f_spur == pytest.approx(1.37 * F0, abs=0.5 / 100e-9)


def test_harmonics_are_not_spurs(spectrum_grid):
    t = spectrum_grid
    signals = tank(t, differential_tones=[(2.0, -35)], common_tones=[(3.0, -25)])
    dbc, _, _ = spur_dbc(t, signals, F0, 0.0, 100e-9, "differential")
    assert dbc < -80


@pytest.mark.parametrize("larger", ["differential", "common"])
def test_larger_of_two_spurs(spectrum_grid, larger):
    t = spectrum_grid
    tones = {"differential": [(0.63, -46)], "common": [(0.63, -46)]}
    tones[larger] = [(1.37, -40)]
    signals = tank(t, tones["differential"], tones["common"])
    dbc, name, f_spur = spur_dbc(t, signals, F0, 0.0, 100e-9, "differential")
    assert dbc == pytest.approx(-40, abs=1)
    assert name == larger
    assert f_spur == pytest.approx(1.37 * F0, abs=0.5 / 100e-9)

    reordered = {"common": signals["common"], "differential": signals["differential"]}
    assert spur_dbc(t, reordered, F0, 0.0, 100e-9, "differential")[1] == larger


def test_spur_fails_without_carrier_or_cycles(spectrum_grid):
    t = spectrum_grid
    signals = tank(t, common_tones=[(1.37, -40)])
    with pytest.raises(MeasureError):
        spur_dbc(t, signals, F0, 0.0, 100e-9, "common")
    with pytest.raises(MeasureError):
        spur_dbc(t, signals, F0, 90e-9, 100e-9, "differential")
    with pytest.raises(MeasureError):
        spur_dbc(t, signals, F0, 0.0, 100e-9, "supply")


# CODES AND CORNERS

def test_nearest_code():
    freqs = {0: 2.50e9, 1: 2.45e9, 2: 2.40e9}
    assert nearest_code(freqs, 2.44e9) == 1
    assert nearest_code(dict(reversed(freqs.items())), 2.44e9) == 1
    assert nearest_code(freqs, 2.42e9) == 2
    assert nearest_code({4: 2.45e9, 3: 2.43e9}, 2.44e9) == 3
    with pytest.raises(MeasureError):
        nearest_code({}, 2.44e9)


def test_worst():
    errors = {"typical": 3.0, "slow_cold": -7.5, "fast_hot": 5.0}
    assert worst(errors) == ("slow_cold", -7.5)
    assert worst(dict(reversed(errors.items()))) == ("slow_cold", -7.5)
    assert worst({"typical": -3.0, "fast_hot": 7.5}) == ("fast_hot", 7.5)
    with pytest.raises(MeasureError):
        worst({})


@pytest.fixture(scope="module")
def bank():
    codes = np.arange(32)
    ideal = 1 / (2 * np.pi * np.sqrt(2.5e-9 * (1.19e-12 + codes * 22e-15)))
    return ideal * (1 + 5e-4 * np.random.default_rng(6).standard_normal(32))


def test_pick_bank_code(bank):
    rng = np.random.default_rng(7)
    inside = rng.uniform(bank[-1], bank[0], 40)
    targets = [*inside, 2.44e9, bank[0], bank[-1], (bank[3] + bank[4]) / 2, 3.1e9, 2.1e9]
    for target in targets:
        calls = []

        def measure(code):
            calls.append(code)
            return bank[code]

        code, freqs = pick_bank_code(measure, target)
        assert code == int(np.argmin(np.abs(bank - target)))
        assert len(calls) <= 6
        assert sorted(freqs) == sorted(calls)


def test_pick_bank_code_fails_when_not_monotonic(bank):
    with pytest.raises(MeasureError):
        pick_bank_code(lambda code: bank[31 - code], 2.44e9)
    with pytest.raises(MeasureError):
        pick_bank_code(lambda code: 2.5e9, 2.44e9)

    # the first prediction for bank[16] is code 16, which reads above code 0
    glitch = bank.copy()
    glitch[16] = 1.01 * bank[0]
    with pytest.raises(MeasureError):
        pick_bank_code(lambda code: glitch[code], bank[16])


# WAVEFORM FILES

GOOD = """ time            v(a)            v(b)
 0.00000000e+00  0.00000000e+00  1.00000000e+00
 1.00000000e-12  2.00000000e-03 -1.00000000e-03
 1.00000000e-12  2.00000000e-03 -1.00000000e-03
 3.00000000e-12  5.00000000e-03 -2.50000000e-03
"""


def test_read_wrdata(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(data["v(b)"], [1.0, -1e-3, -2.5e-3])


def test_read_wrdata_from_ngspice():
    data = read_wrdata(CASES / "measure_pulse_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert np.all(np.diff(data["time"]) > 0)
    np.testing.assert_allclose(data["i(V1)"], (data["v(b)"] - data["v(a)"]) / 1e3, atol=1e-9)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 0 1\n 1e-12 1.0.0\n",
    " time v(a)\n 0 1\n 1e-12 2 3\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 1\n 1e-12 inf\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 0 1\n",
    " time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n",
], ids=[
    "empty", "header_only", "time_not_first", "garbled", "extra_field", "missing_field",
    "nan", "inf", "one_row", "one_distinct_time", "time_backwards",
])
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt")


def test_settle_time_ignores_ripple_before_start_up():
    # a 1 mV seed with fast ripple around zero, then a clean rise to 0.8 Vpp
    t = np.linspace(0, 300e-9, 300001)
    envelope = 0.4 * (1 - np.exp(-np.clip(t - 50e-9, 0, None) / 10e-9))
    v = envelope * np.sin(2 * math.pi * 2.44e9 * t) + 1e-3 * np.sin(2 * math.pi * 80e9 * t) * (t < 50e-9)
    assert settle_time(t, v, 0.0) == pytest.approx(50e-9 + 10e-9 * math.log(10), abs=0.5e-9)


# SETTLED AMPLITUDE

def test_settled_amplitude_known_answer():
    t = uneven_grid(300e-9, seed=11)
    v = 0.39 * np.sin(OMEGA * t)
    assert settled_amplitude_vpp(t, v, 150e-9, 270e-9) == pytest.approx(0.78, rel=2e-3)


def test_settled_amplitude_refuses_growth_or_short_window(start_up):
    t, v = start_up
    with pytest.raises(MeasureError):
        settled_amplitude_vpp(t, v, EDGE, EDGE + 40e-9)
    t = uneven_grid(300e-9, seed=11)
    v = 0.39 * np.sin(OMEGA * t)
    with pytest.raises(MeasureError):
        settled_amplitude_vpp(t, v, 150e-9, 160e-9)
    with pytest.raises(MeasureError):
        settled_amplitude_vpp(t, v, 250e-9, 310e-9)


def test_settled_amplitude_drift_in_both_directions():
    t = uneven_grid(300e-9, seed=12)
    for slope in (0.2e6, -0.2e6):
        v = (0.39 + slope * (t - 150e-9)) * np.sin(OMEGA * t)
        with pytest.raises(MeasureError):
            settled_amplitude_vpp(t, v, 150e-9, 270e-9)
        # the mean sits at the middle of the window, 60 ns into the slope
        expected = 2 * (0.39 + slope * 60e-9)
        assert settled_amplitude_vpp(t, v, 150e-9, 270e-9, tolerance=0.1) == pytest.approx(expected, rel=2e-3)


# BANK BRACKET

def test_bracket_bank_code_fails_when_not_monotonic(bank):
    with pytest.raises(MeasureError):
        bracket_bank_code(lambda code: bank[31 - code], 15, 2.44e9, 9e6)
    with pytest.raises(MeasureError):
        bracket_bank_code(lambda code: -1.0, 15, 2.44e9, 9e6)
