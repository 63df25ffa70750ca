import os
from pathlib import Path

import pytest

from kosvel import drift
from kosvel.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# CONDITIONS

def test_condition_names():
    assert drift.condition_name(27, 1.2, 1.2) == "27c"
    assert drift.condition_name(0, 1.2, 1.2) == "0c"
    assert drift.condition_name(27, 1.08, 1.2) == "27c_1v08"
    assert drift.condition_name(85, 1.32, 1.2) == "85c_1v32"


def test_plan_reads_the_other_search_temperatures():
    plan = drift.plan(1.2)
    assert plan[(27, 1.2)] == [(0, 1.2), (85, 1.2)]
    assert plan[(0, 1.2)] == [(27, 1.2), (85, 1.2)]
    assert plan[(85, 1.2)] == [(27, 1.2), (0, 1.2)]


def test_plan_leaves_the_held_reads_to_the_trim():
    plan = drift.plan(1.08)
    assert plan[(27, 1.08)] == []
    assert plan[(0, 1.08)] == [(27, 1.08)] and plan[(85, 1.08)] == [(27, 1.08)]


def test_condition_header_follows_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "corner.spice")
    drift.use_condition(tmp_path / "hot", "/runs/header.spice", 85, 1.32)
    header = Path(os.environ["SIGNOFF_HEADER"])
    assert header == tmp_path / "hot" / "condition.spice"
    assert header.read_text().splitlines() == ['.include "/runs/header.spice"', ".temp 85", ".param vdd=1.32"]


def test_log_at_the_asked_condition_passes():
    drift.confirm_condition((CASES / "drift_log_85c_1v32.log").read_text(), 85, 1.32)


@pytest.mark.parametrize("temp, vdd", [(27, 1.32), (0, 1.32), (85, 1.2), (85, 1.08)])
def test_log_at_another_condition_fails(temp, vdd):
    with pytest.raises(MeasureError):
        drift.confirm_condition((CASES / "drift_log_85c_1v32.log").read_text(), temp, vdd)


@pytest.mark.parametrize("name", ["drift_log_no_temp.log", "drift_log_no_supply.log", "drift_log_garbled.log"])
def test_log_without_a_readable_condition_fails(name):
    with pytest.raises(MeasureError):
        drift.confirm_condition((CASES / name).read_text(), 85, 1.32)


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.confirm_folder(tmp_path, 85, 1.32)


def held_folder(tmp_path, own_log):
    """A search folder whose held reads ran at 85 C and 1.32 V, with one log of its own."""
    log = (CASES / "drift_log_85c_1v32.log").read_text()
    for case in drift.HELD_CONDITIONS:
        (tmp_path / f"held_{drift.held_label(*case)}.log").write_text(log)
    (tmp_path / "verify.log").write_text((CASES / own_log).read_text())
    return tmp_path


def test_folder_leaves_the_held_logs_to_the_trim(tmp_path):
    drift.confirm_folder(held_folder(tmp_path, "drift_log_85c_1v32.log"), 85, 1.32)
    with pytest.raises(MeasureError):
        drift.confirm_folder(tmp_path, 27, 1.2)


@pytest.mark.parametrize("name", ["drift_log_no_temp.log", "drift_log_garbled.log"])
def test_folder_still_checks_its_own_logs(tmp_path, name):
    with pytest.raises(MeasureError):
        drift.confirm_folder(held_folder(tmp_path, name), 85, 1.32)


def test_folder_with_held_logs_only_fails(tmp_path):
    held_folder(tmp_path, "drift_log_85c_1v32.log")
    (tmp_path / "verify.log").unlink()
    with pytest.raises(MeasureError):
        drift.confirm_folder(tmp_path, 85, 1.32)


# QUANTISATION

def bank(steps_mhz, top_hz=2.60e9):
    """Frequencies of codes 0 to 31 from the 31 steps between them, falling as the code rises."""
    freqs = {0: top_hz}
    for code, step in enumerate(steps_mhz, 1):
        freqs[code] = freqs[code - 1] - step * 1e6
    return freqs


def test_largest_step_near_either_end():
    low = [10.0] * 31
    low[1] = 17.7
    assert drift.largest_step(bank(low)) == pytest.approx((17.7e6, 1, 2))
    high = [10.0] * 31
    high[29] = 17.7
    assert drift.largest_step(bank(high)) == pytest.approx((17.7e6, 29, 30))


@pytest.mark.parametrize("first, second, expected", [(15.0, 16.4, (16.4e6, 20, 21)), (16.4, 15.0, (16.4e6, 3, 4))])
def test_largest_step_of_two_unequal_steps(first, second, expected):
    steps = [7.0] * 31
    steps[3] = first
    steps[20] = second
    assert drift.largest_step(bank(steps)) == pytest.approx(expected)


def test_bank_that_does_not_fall_fails():
    rising = {code: 2.30e9 + 10e6 * code for code in range(32)}
    with pytest.raises(MeasureError):
        drift.largest_step(rising)
    stuck = bank([10.0] * 31)
    stuck[17] = stuck[16]
    with pytest.raises(MeasureError):
        drift.largest_step(stuck)


@pytest.mark.parametrize("value", [None, "2.44e9x", float("nan"), float("inf"), -2.44e9])
def test_bank_with_a_missing_or_garbled_code_fails(value):
    freqs = bank([10.0] * 31)
    if value is None:
        del freqs[17]
    else:
        freqs[17] = value
    with pytest.raises(MeasureError):
        drift.largest_step(freqs)


HOME = (27, 1.2)
CORNERS = ((0, 1.08), (0, 1.32), (85, 1.08), (85, 1.32))
# held error of the trimmed part, MHz
HELD = {HOME: -3.86, (0, 1.08): -4.83, (0, 1.32): -2.90, (85, 1.08): -10.27, (85, 1.32): -7.41}


def test_half_step_adds_the_trimmed_drift():
    landed = drift.half_step_errors(16.0, HELD, HOME, CORNERS)
    assert landed == pytest.approx({
        ("above", (0, 1.08)): 7.03, ("below", (0, 1.08)): -8.97,
        ("above", (0, 1.32)): 8.96, ("below", (0, 1.32)): -7.04,
        ("above", (85, 1.08)): 1.59, ("below", (85, 1.08)): -14.41,
        ("above", (85, 1.32)): 4.45, ("below", (85, 1.32)): -11.55,
    })


def test_half_step_follows_the_sign_of_the_drift():
    errors = {case: -value for case, value in HELD.items()}
    landed = drift.half_step_errors(16.0, errors, HOME, CORNERS)
    assert landed[("above", (85, 1.08))] == pytest.approx(14.41)
    assert landed[("below", (85, 1.08))] == pytest.approx(-1.59)
    assert landed[("above", (0, 1.32))] == pytest.approx(7.04)


def without(case):
    return {key: value for key, value in HELD.items() if key != case}


@pytest.mark.parametrize("step, errors", [
    (-16.0, HELD),
    ("16 MHz", HELD),
    (float("nan"), HELD),
    (16.0, without(HOME)),
    (16.0, without((85, 1.32))),
    (16.0, {**HELD, (0, 1.08): float("nan")}),
    (16.0, {**HELD, (0, 1.08): "-4.83x"}),
])
def test_half_step_refuses_a_bad_step_or_reading(step, errors):
    with pytest.raises(MeasureError):
        drift.half_step_errors(step, errors, HOME, CORNERS)


def test_quantisation_figures():
    steps = [10.0] * 31
    steps[1] = 17.7
    failures = []
    figures = drift.quantisation(bank(steps), HELD, HOME, failures)
    assert failures == []
    assert figures["bank_code_0_ghz"] == pytest.approx(2.60)
    assert figures["bank_step_max_mhz"] == pytest.approx(17.7)
    assert (figures["bank_step_max_code_low"], figures["bank_step_max_code_high"]) == (1, 2)
    assert figures["half_step_below_at_85c_1v08_error_mhz"] == pytest.approx(-15.26)
    assert figures["half_step_below_at_85c_1v08_within_limit"] == 0
    assert figures["half_step_above_at_85c_1v08_error_mhz"] == pytest.approx(2.44)
    assert figures["half_step_above_at_85c_1v08_within_limit"] == 1
    assert figures["half_step_below_at_85c_1v32_error_mhz"] == pytest.approx(-12.40)
    assert figures["half_step_below_at_0c_1v32_within_limit"] == 1
    assert len([name for name in figures if name.endswith("_error_mhz")]) == 8


def test_quantisation_without_every_code_fails():
    freqs = bank([10.0] * 31)
    del freqs[31]
    failures = []
    figures = drift.quantisation(freqs, HELD, HOME, failures)
    assert len(failures) == 1 and failures[0].startswith("bank step")
    assert "bank_step_max_mhz" not in figures
    assert not any(name.startswith("half_step_") for name in figures)


def test_quantisation_without_the_reference_read_fails():
    failures = []
    figures = drift.quantisation(bank([10.0] * 31), without(HOME), HOME, failures)
    assert len(failures) == 1 and failures[0].startswith("half step")
    assert "bank_step_max_mhz" in figures
    assert not any(name.startswith("half_step_") for name in figures)


# RUN

ROOM_TAIL = 1
ROOM_BANK = 13
VERIFY_ERRORS = {27: -3.30, 0: -2.10, 85: -4.40}  # verify runs at 1.2 V


def fake_search(folder, corner, temp, vdd):
    tail = {27: ROOM_TAIL, 0: 0, 85: 2}[temp]
    result = {"bank_code": ROOM_BANK, "tail_code": tail, "first_flag_code": tail, "done": 1, "fail": 0,
              "amp_code0_vpp": 0.70, "cpu_s": 1.0, "freq_error_mhz": VERIFY_ERRORS[temp], "amp_vpp": 0.80,
              "power_mw": 3.0, "held_amp_min_vpp": 0.75, "held_amp_max_vpp": 0.85, "held_freq_error_max_mhz": -10.27}
    for case in CORNERS:
        result[f"held_{drift.held_label(*case)}_amp_vpp"] = 0.80
        result[f"held_{drift.held_label(*case)}_freq_error_mhz"] = HELD[case]
    if temp == 27:
        # the bank walk's codes, which the sweep takes over
        freqs = fake_bank_freqs()
        result["f_searched_ghz"] = freqs[ROOM_BANK] / 1e9
        result["freq_error_below_mhz"] = (freqs[ROOM_BANK - 1] - 2.44e9) / 1e6
        result["freq_error_above_mhz"] = (freqs[ROOM_BANK + 1] - 2.44e9) / 1e6
    return result


def fake_read(folder, corner, bank, tail, temp, vdd):
    if vdd != 1.2 or temp not in (0, 27, 85):
        raise MeasureError(f"verify run asked at {temp} C, {vdd} V")
    return {"freq_error_mhz": VERIFY_ERRORS[temp], "amp_vpp": 0.80, "power_mw": 3.0, "cpu_s": 1.0}


def fake_held(folder, corner, bank, tail, amp_vpp, temp, vdd):
    if vdd != 1.2 or folder.name != f"trim_{temp:g}c_held_at_{temp:g}c":
        raise MeasureError(f"held reference in {folder.name} at {temp} C, {vdd} V")
    return {"freq_error_mhz": HELD[HOME], "amp_vpp": 0.80, "cpu_s": 1.0}


def fake_bank_freqs():
    steps = [10.0] * 31
    steps[29] = 17.7
    return bank(steps)


def fake_bank(folder, corner, code, tail, temp, vdd):
    if folder.name != f"trim_27c_bank_{code}" or tail != ROOM_TAIL or (temp, vdd) != (27, 1.2):
        raise MeasureError(f"bank code {code} run in {folder.name} at tail {tail}, {temp} C, {vdd} V")
    if code in (ROOM_BANK - 1, ROOM_BANK, ROOM_BANK + 1):
        raise MeasureError(f"bank code {code} run again")
    return fake_bank_freqs()[code], 1.0


def run_fake(tmp_path, monkeypatch, held=fake_held):
    monkeypatch.setattr(drift, "search_step", fake_search)
    monkeypatch.setattr(drift, "read_step", fake_read)
    monkeypatch.setattr(drift, "held_step", held)
    monkeypatch.setattr(drift, "bank_step", fake_bank)
    return drift.drift(tmp_path, "corner.spice", 1.2)


def test_drift_sweeps_the_room_codes(tmp_path, monkeypatch):
    figures, failures = run_fake(tmp_path, monkeypatch)
    assert failures == []
    assert figures["bank_step_max_mhz"] == pytest.approx(17.7)
    assert (figures["bank_step_max_code_low"], figures["bank_step_max_code_high"]) == (29, 30)
    assert figures["bank_sweep_runs"] == 29
    assert figures["bank_sweep_cpu_s"] == pytest.approx(29.0)
    assert figures[f"bank_code_{ROOM_BANK}_ghz"] == pytest.approx(fake_bank_freqs()[ROOM_BANK] / 1e9)
    assert figures["half_step_below_at_85c_1v08_error_mhz"] == pytest.approx(-15.26)
    assert figures["half_step_above_at_0c_1v08_error_mhz"] == pytest.approx(7.88)
    assert figures["trim_27c_span_low_c"] == 0 and figures["trim_27c_span_high_c"] == 85


def test_drift_reports_the_combined_cases(tmp_path, monkeypatch):
    figures, failures = run_fake(tmp_path, monkeypatch)
    assert failures == []
    for search in ("27c", "0c", "85c"):
        for case in CORNERS:
            label = f"trim_{search}_at_{drift.held_label(*case)}"
            assert figures[f"{label}_freq_error_mhz"] == HELD[case]
            assert f"{label}_amp_vpp" in figures
        assert figures[f"trim_{search}_held_at_{search}_freq_error_mhz"] == HELD[HOME]
        assert figures[f"trim_{search}_at_{search}_freq_error_mhz"] == VERIFY_ERRORS[int(search[:-1])]
    assert not any("1v20" in name for name in figures)


def cold_on_room_codes(folder, corner, temp, vdd):
    result = fake_search(folder, corner, temp, vdd)
    if temp == 0:
        result["tail_code"] = ROOM_TAIL
    return result


def read_off_room_codes(folder, corner, bank, tail, temp, vdd):
    if (bank, tail) == (ROOM_BANK, ROOM_TAIL) and (temp in (0, 27) or folder.name != "trim_27c_at_85c"):
        raise MeasureError(f"{folder.name} runs a deck that another run has run")
    return fake_read(folder, corner, bank, tail, temp, vdd)


def test_drift_takes_a_read_from_a_search_on_the_same_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "search_step", cold_on_room_codes)
    monkeypatch.setattr(drift, "read_step", read_off_room_codes)
    monkeypatch.setattr(drift, "held_step", fake_held)
    monkeypatch.setattr(drift, "bank_step", fake_bank)
    figures, failures = drift.drift(tmp_path, "corner.spice", 1.2)
    assert failures == []
    assert figures["trim_27c_at_0c_from_search"] == 1 and figures["trim_0c_at_27c_from_search"] == 1
    assert figures["trim_27c_at_0c_freq_error_mhz"] == VERIFY_ERRORS[0]
    assert figures["trim_0c_at_27c_freq_error_mhz"] == VERIFY_ERRORS[27]
    assert "trim_27c_at_0c_cpu_s" not in figures
    assert "trim_27c_at_85c_from_search" not in figures and "trim_27c_at_85c_cpu_s" in figures
    assert figures["trim_0c_at_85c_from_read"] == 1 and "trim_0c_at_85c_cpu_s" not in figures
    assert figures["trim_0c_at_85c_freq_error_mhz"] == VERIFY_ERRORS[85]
    assert figures["trim_0c_span_low_c"] == 0 and figures["trim_0c_span_high_c"] == 85


def broken_held(folder, *arguments):
    raise MeasureError(f"{folder.name}: no supply node in the log's operating point")


def test_drift_without_the_held_reference_fails(tmp_path, monkeypatch):
    figures, failures = run_fake(tmp_path, monkeypatch, broken_held)
    assert any(failure.startswith("half step") for failure in failures)
    assert not any(name.startswith("half_step_") for name in figures)


# SPAN

def test_span_holds_over_every_reading():
    readings = [(0, 3.0, 0.85), (27, 1.0, 0.80), (85, -5.0, 0.70)]
    assert drift.held_span(readings, 27) == (0, 85)


def test_span_in_both_orders():
    # cold end: amplitude 0.80 at 27 C and 0.95 at 0 C crosses 0.9 two thirds of the way, at 9 C
    readings = [(85, 5.0, 0.70), (0, 3.0, 0.95), (27, 1.0, 0.80)]
    assert drift.held_span(readings, 27) == pytest.approx((9.0, 85))
    assert drift.held_span(list(reversed(readings)), 27) == pytest.approx((9.0, 85))


def test_span_ends_at_the_first_limit_crossed():
    # hot end: the error passes +15 MHz at 27 + 58 * 14 / 19 C, before the amplitude leaves 0.6 Vpp
    readings = [(0, 1.0, 0.80), (27, 1.0, 0.80), (85, 20.0, 0.55)]
    low, high = drift.held_span(readings, 27)
    assert low == 0
    assert high == pytest.approx(27 + 58 * 14 / 19)
    # the lower frequency limit and the amplitude floor from the other side
    readings = [(0, -25.0, 0.80), (27, -5.0, 0.80), (85, -5.0, 0.50)]
    low, high = drift.held_span(readings, 27)
    assert low == pytest.approx(27 - 27 * 10 / 20)
    assert high == pytest.approx(27 + 58 * 0.2 / 0.3)


def test_span_from_an_end_search():
    readings = [(85, 2.0, 0.75), (27, 4.0, 0.85), (0, 8.0, 0.95)]
    assert drift.held_span(readings, 85) == pytest.approx((27 - 27 * 0.05 / 0.10, 85))


def test_span_refuses_a_missed_home_or_repeated_reading():
    with pytest.raises(MeasureError):
        drift.held_span([(0, 3.0, 0.85), (27, 16.0, 0.80), (85, 1.0, 0.70)], 27)
    with pytest.raises(MeasureError):
        drift.held_span([(27, 1.0, 0.80), (27, 2.0, 0.80)], 27)
    with pytest.raises(MeasureError):
        drift.held_span([(0, 1.0, 0.80), (85, 2.0, 0.80)], 27)
