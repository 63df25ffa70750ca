import math
from pathlib import Path

import numpy as np
import pytest

from benches.logic import search
from benches.logic.search import EN_RISE, FIRST_EDGE, PERIOD, VDD, BenchError

ROOT = Path(__file__).resolve().parent.parent

STEP = 0.05e-9
AMPLITUDES = [0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85]


# SYNTHETIC WAVES

def edge_after_en(count):
    """Time of the count-th rising clock edge after EN_RISE."""
    return FIRST_EDGE + (6 + count) * PERIOD


def levels(t, changes, start=0):
    values = np.full(t.shape, start * VDD, dtype=float)
    for time, level in changes:
        values[t >= time] = level * VDD
    return values


def wave(stop, codes=(), done=(), fail=(), en=((EN_RISE, 1),), rst=((search.RESET_RELEASE, 1),), flag=(),
         test=(), test_start=0):
    """Logic waveform with code, done and fail changes 0.2 ns after the given times."""
    t = np.arange(0, stop, STEP)
    phase = np.mod(t - FIRST_EDGE, PERIOD)
    result = {"time": t, "v(clk)": np.where((t >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)}
    for bit in (2, 1, 0):
        result[f"v(tail{bit})"] = levels(t, [(time + 0.2e-9, (code >> bit) & 1) for time, code in codes])
    result["v(done)"] = levels(t, [(time + 0.2e-9, level) for time, level in done])
    result["v(fail)"] = levels(t, [(time + 0.2e-9, level) for time, level in fail])
    result["v(en)"] = levels(t, en)
    result["v(rst_n)"] = levels(t, rst)
    result["v(flag)"] = levels(t, flag)
    result["v(test_en)"] = levels(t, test, test_start)
    return result


def search_to(code, first=8, step=3, end=None):
    """Code changes of a search that reaches code and sets done, as edges after en."""
    codes = [(edge_after_en(first + step * index), index + 1) for index in range(code)]
    finish = end if end is not None else first + step * code
    return codes, [(edge_after_en(finish), 1)]


def plain_case(stop_clocks=34):
    return search.Case("plain", "plain", 3, 0.5, [(EN_RISE, 1)], EN_RISE + stop_clocks * PERIOD)


def missed(checks):
    return [label for label, ok, _ in checks if not ok]


# LEVELS AND EDGES

def test_logic_levels():
    assert search.logic_level(1.2) == 1
    assert search.logic_level(0.0) == 0
    assert search.logic_level(0.6) is None


def test_rising_and_falling_edges_are_not_swapped():
    w = wave(200e-9)
    rising = search.rising_edges(w, "v(clk)")
    falling = search.falling_edges(w, "v(clk)")
    assert rising[:3] == pytest.approx([FIRST_EDGE + k * PERIOD for k in range(3)], abs=STEP)
    assert falling[:3] == pytest.approx([FIRST_EDGE + (k + 0.5) * PERIOD for k in range(3)], abs=STEP)


def test_clocks_between_counts_rising_edges_only():
    w = wave(800e-9)
    edges = search.rising_edges(w, "v(clk)")
    assert search.clocks_between(edges, EN_RISE, edge_after_en(17)) == 17


def test_missing_column_fails():
    w = wave(200e-9)
    del w["v(done)"]
    with pytest.raises(BenchError):
        search.state_at(w, 100e-9)


# MODEL CALIBRATION

def lagged_steps(amplitudes, lag):
    start, step = search.CALIBRATION_START, search.CALIBRATION_STEP
    t = np.arange(0, start + len(amplitudes) * step + 2e-9, 0.5e-9)
    amp = np.zeros_like(t)
    previous = 0.0
    for code, value in enumerate(amplitudes):
        begin = start + code * step
        inside = t >= begin
        amp[inside] = value + (previous - value) * np.exp(-(t[inside] - begin) / lag)
        previous = value
    return {"time": t, "v(amp)": amp}


@pytest.mark.parametrize("lag", [15e-9, 30e-9])
def test_calibration_reads_amplitudes_and_lag(lag):
    amplitudes, lags = search.calibrate(lagged_steps(AMPLITUDES, lag))
    assert amplitudes == pytest.approx(AMPLITUDES, abs=2e-3)
    assert lags == pytest.approx([lag] * 8, rel=0.02)


def test_lag_of_a_falling_step():
    t = np.arange(0, 200e-9, 0.5e-9)
    v = 0.5 + 0.3 * np.exp(-np.maximum(t - 20e-9, 0) / 12e-9)
    assert search.lag_time(t, v, 20e-9, 0.8, 0.5) == pytest.approx(12e-9, rel=0.02)


def test_calibration_fails_when_amplitude_does_not_rise():
    with pytest.raises(BenchError):
        search.calibrate(lagged_steps([0.5, 0.55, 0.6, 0.6, 0.7, 0.75, 0.8, 0.85], 15e-9))


def test_calibration_fails_on_a_short_run():
    w = lagged_steps(AMPLITUDES, 15e-9)
    keep = w["time"] < 1e-6
    with pytest.raises(BenchError):
        search.calibrate({name: values[keep] for name, values in w.items()})


def test_calibration_fails_without_amplitude():
    with pytest.raises(BenchError):
        search.calibrate({"time": np.arange(3.0)})


def test_lag_inside_its_range():
    assert search.check_lags([15e-9] * 7 + [16e-9]) == pytest.approx(15.125e-9)


@pytest.mark.parametrize("lags", [[], [0.1e-9] * 8, [9.9e-9] + [15e-9] * 7, [15e-9] * 7 + [21e-9]])
def test_lag_outside_its_range_fails(lags):
    with pytest.raises(BenchError):
        search.check_lags(lags)


# THRESHOLDS

def test_threshold_inside_a_step():
    assert search.threshold(AMPLITUDES, 3, 0.5) == pytest.approx(0.625)
    assert search.threshold(AMPLITUDES, 3, 0.9) == pytest.approx(0.645)
    assert search.threshold(AMPLITUDES, 0, 0.5) == pytest.approx(0.25)
    assert search.threshold(AMPLITUDES, 8, 0.5) == pytest.approx(0.875)


@pytest.mark.parametrize("code, share", [(3, 0.0), (3, 1.0), (9, 0.5), (-1, 0.5)])
def test_threshold_rejects_bad_placement(code, share):
    with pytest.raises(BenchError):
        search.threshold(AMPLITUDES, code, share)


def test_first_code_above():
    assert search.first_code_above(AMPLITUDES, 0.649) == 3
    assert search.first_code_above(AMPLITUDES, 0.651) == 4
    assert search.first_code_above(AMPLITUDES, 0.1) == 0
    assert search.first_code_above(AMPLITUDES, 0.9) is None


def test_late_share_follows_the_lag():
    late = [case for case in search.cases(15e-9) if case.name.startswith("late")][0]
    assert late.share == pytest.approx(1 - math.exp(-PERIOD / 15e-9))
    assert late.share == pytest.approx(0.8755, abs=1e-4)


# JUDGING A SEARCH

def test_clean_search_passes():
    codes, done = search_to(3)
    checks = search.judge(plain_case(), wave(EN_RISE + 34 * PERIOD, codes, done), 3)
    assert missed(checks) == []
    assert ("search ends within 31 clocks", True, "17 clocks") in checks


def test_code_jump_is_a_miss():
    codes, done = search_to(3)
    codes[1] = (codes[1][0], 3)
    assert missed(search.judge(plain_case(), wave(EN_RISE + 34 * PERIOD, codes, done), 3)) == ["code steps by one"]


def test_search_over_31_clocks_is_a_miss():
    codes, done = search_to(3, end=32)
    checks = search.judge(plain_case(), wave(EN_RISE + 36 * PERIOD, codes, done), 3)
    assert missed(checks) == ["search ends within 31 clocks"]


def test_step_inside_the_wait_is_a_miss():
    codes, done = search_to(3, first=6)
    checks = search.judge(plain_case(), wave(EN_RISE + 34 * PERIOD, codes, done), 3)
    assert missed(checks) == ["first step after the 7-clock wait"]


def test_wrong_final_code_is_a_miss():
    codes, done = search_to(4)
    assert missed(search.judge(plain_case(), wave(EN_RISE + 34 * PERIOD, codes, done), 3)) == ["final code and status"]


def test_fail_in_place_of_done_is_a_miss():
    codes, done = search_to(3)
    checks = search.judge(plain_case(), wave(EN_RISE + 34 * PERIOD, codes, fail=done), 3)
    assert missed(checks) == ["final code and status"]


def test_unknown_output_is_a_miss():
    codes, done = search_to(3)
    w = wave(EN_RISE + 34 * PERIOD, codes, done)
    w["v(done)"][w["time"] > edge_after_en(5)] = VDD / 2
    assert "outputs known" in missed(search.judge(plain_case(), w, 3))


def test_code_moving_while_en_is_low_is_a_miss():
    drop, back = edge_after_en(14) + 9e-9, edge_after_en(26) + 7e-9
    case = search.Case("en dropped mid-search", "en_mid", 3, 0.5, [(EN_RISE, 1), (drop, 0), (back, 1)],
                       back + 34 * PERIOD)
    codes = [(edge_after_en(8), 1), (edge_after_en(11), 2), (edge_after_en(14), 3)]
    done = [(edge_after_en(26 + 9), 1)]
    en = [(EN_RISE, 1), (drop, 0), (back, 1)]
    flag = [(drop, 0)]
    clean = wave(back + 34 * PERIOD, codes, done, en=en, flag=flag)
    assert missed(search.judge(case, clean, 3)) == []

    moving = wave(back + 34 * PERIOD, codes + [(edge_after_en(20), 4), (edge_after_en(22), 3)], done,
                  en=en, flag=flag)
    assert missed(search.judge(case, moving, 3)) == ["outputs held while en is low"]


def test_outputs_not_cleared_by_rst_n_is_a_miss():
    fall, back = edge_after_en(14) + 7e-9, edge_after_en(16) + 11e-9
    case = search.Case("rst_n mid-search", "reset", 3, 0.5, [(EN_RISE, 1)], back + 36 * PERIOD,
                       [(search.RESET_RELEASE, 1), (fall, 0), (back, 1)])
    rst = [(search.RESET_RELEASE, 1), (fall, 0), (back, 1)]
    restart = [(edge_after_en(17 + 10 + 3 * index), index + 1) for index in range(3)]
    done = [(edge_after_en(17 + 10 + 9), 1)]
    before = [(edge_after_en(8), 1), (edge_after_en(11), 2), (edge_after_en(14), 3)]
    cleared = wave(back + 36 * PERIOD, before + [(fall - 0.2e-9, 0)] + restart, done, rst=rst)
    assert missed(search.judge(case, cleared, 3)) == []

    late = wave(back + 36 * PERIOD, before + [(back, 0)] + restart, done, rst=rst)
    misses = missed(search.judge(case, late, 3))
    assert "outputs clear 2 ns after rst_n falls" in misses
    assert "outputs held clear while rst_n is low" in misses


def test_pulse_that_restarts_the_wait_passes():
    case = [case for case in search.cases(15e-9) if case.kind == "en_pulse"][0]
    codes = [(edge_after_en(8), 1), (edge_after_en(11), 2)]
    clean = wave(case.stop, codes, [(edge_after_en(20), 1)], en=case.en_events)
    assert missed(search.judge(case, clean, 2)) == []


def test_pulse_missed_by_the_synchroniser_is_a_miss():
    # The flag was low at the sample after the pulse, and the search stepped on.
    case = [case for case in search.cases(15e-9) if case.kind == "en_pulse"][0]
    codes = [(edge_after_en(8), 1), (edge_after_en(11), 2), (edge_after_en(14), 3)]
    stepped = wave(case.stop, codes, [(edge_after_en(17), 1)], en=case.en_events)
    assert missed(search.judge(case, stepped, 2)) == [
        "outputs held while en is low", "first step after the 7-clock wait", "final code and status"]


def forced_wave(case, codes, done):
    return wave(case.stop, codes, done, test=case.test_events[1:], test_start=1)


def test_forced_code_released_into_a_search_passes():
    case = [case for case in search.cases(15e-9) if case.kind == "forced"][0]
    codes = [(0, 4), (search.TEST_RELEASE, 0), (edge_after_en(30), 1), (edge_after_en(33), 2)]
    checks = search.judge(case, forced_wave(case, codes, [(edge_after_en(36), 1)]), 2)
    assert missed(checks) == []
    assert ("search ends within 33 clocks", True, "16 clocks") in checks


def test_search_behind_the_forced_code_is_a_miss():
    case = [case for case in search.cases(15e-9) if case.kind == "forced"][0]
    codes = [(0, 4), (search.TEST_RELEASE, 0), (edge_after_en(30), 1), (edge_after_en(33), 2)]
    done = [(edge_after_en(8), 1), (search.TEST_RELEASE, 0), (edge_after_en(36), 1)]
    assert missed(search.judge(case, forced_wave(case, codes, done), 2)) == ["done and fail low while forced"]


def test_code_not_forced_is_a_miss():
    case = [case for case in search.cases(15e-9) if case.kind == "forced"][0]
    codes = [(edge_after_en(30), 1), (edge_after_en(33), 2)]
    checks = search.judge(case, forced_wave(case, codes, [(edge_after_en(36), 1)]), 2)
    assert missed(checks) == ["tail at the forced code 4 while test_en is high"]


# DECKS

def test_search_deck_sets_every_bridge_delay():
    deck = search.search_deck("m.osdi", "c.vvp", "w.txt", 0.7, [(EN_RISE, 1)], [(search.RESET_RELEASE, 1)], 1e-6)
    assert "rise_delay=10p fall_delay=10p" in deck
    assert "t_rise=100p t_fall=100p" in deck
    assert 'sim_args=["c.vvp"] delay=10p' in deck
    assert "vtrip=0.7 " in deck or "vtrip=0.7\n" in deck
    assert "pre_osdi m.osdi" in deck


def test_source_lines_make_real_edges():
    line = search.source_lines("ven", "en", [(1e-7, 1), (3e-7, 0)])
    assert line == "ven en 0 pwl(0 0 1e-07 0 1.001e-07 1.2 3e-07 1.2 3.001e-07 0)"


def test_source_lines_start_at_an_event_at_zero():
    line = search.source_lines("vtest", "test_source", [(0, 1), (3e-7, 0)])
    assert line == "vtest test_source 0 pwl(0 1.2 3e-07 1.2 3.001e-07 0)"


def test_search_deck_drives_the_test_inputs():
    deck = search.search_deck("m.osdi", "c.vvp", "w.txt", 0.7, [(EN_RISE, 1)], [(search.RESET_RELEASE, 1)], 1e-6,
                              [(0, 1), (5e-7, 0)], 5)
    assert "vtest test_source 0 pwl(0 1.2 5e-07 1.2 5.001e-07 0)" in deck
    assert "rtest test_source test_en 100" in deck
    for bit, level in ((2, 1.2), (1, 0), (0, 1.2)):
        assert f"vforce{bit} force{bit}_source 0 {level:g}" in deck
        assert f"rforce{bit} force{bit}_source test_tail{bit} 100" in deck


def test_missing_controller_fails_the_bench(tmp_path):
    _, osdi = search.build(tmp_path, ROOT)
    deck = search.search_deck(osdi, tmp_path / "missing.vvp", "missing.txt", 0.7, [(EN_RISE, 1)],
                              [(search.RESET_RELEASE, 1)], 100e-9)
    with pytest.raises(BenchError, match="did not load the controller"):
        search.simulate(tmp_path, "missing", deck, timeout=5)
