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


def test_plan_reads_the_other_ends():
    plan = drift.plan(1.2)
    assert plan[(27, 1.2)] == [(0, 1.2), (85, 1.2), (27, 1.08), (27, 1.32)]
    assert plan[(0, 1.2)] == [(27, 1.2), (85, 1.2)]
    assert plan[(85, 1.2)] == [(0, 1.2), (27, 1.2)]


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
