import numpy as np
import pytest

from kosvel import trim


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_TANK_K", raising=False)


def test_fixed_deck_drives_tail_bits_msb_first():
    deck = trim.fixed_deck(3, 6, 36e-9, "2p", 200, "w.txt")
    assert "Vt2 tail2x 0 {vdd*1}" in deck
    assert "Vt1 tail1x 0 {vdd*1}" in deck
    assert "Vt0 tail0x 0 {vdd*0}" in deck
    assert ".param bank=3 " in deck


def test_fixed_deck_seed_and_enable():
    start_up = trim.fixed_deck(0, 4, 140e-9, "2p", 1, "w.txt")
    assert "{vdd+0.0005}" in start_up and "{vdd-0.0005}" in start_up
    assert "Ven enx 0 pwl(0 0 100p {vdd})" in start_up
    frequency_run = trim.fixed_deck(0, 4, 36e-9, "2p", 200, "w.txt", enable="high")
    assert "{vdd+0.1}" in frequency_run
    assert "Ven enx 0 {vdd}" in frequency_run


def test_coupling_sweep_reaches_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TANK_K", "0.4")
    assert ".param tank_k=0.4" in trim.fixed_deck(0, 4, 36e-9, "2p", 200, "w.txt")


def test_code_at_reads_bits_in_both_orders():
    wave = {"v(tail2)": np.array([1.2, 0.0]), "v(tail1)": np.array([0.0, 0.0]),
            "v(tail0)": np.array([1.2, 1.2])}
    assert trim.code_at(wave, 0, 1.2) == 5
    assert trim.code_at(wave, 1, 1.2) == 1


def test_code_at_threshold_is_half_supply():
    wave = {"v(tail2)": np.array([0.61]), "v(tail1)": np.array([0.59]), "v(tail0)": np.array([0.0])}
    assert trim.code_at(wave, 0, 1.2) == 4
    assert trim.code_at(wave, 0, 1.0) == 6


def test_missing_simulation_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((trim.SimulationError, FileNotFoundError)):
        trim.simulate("none", "title\n.end\n", tmp_path)


# BANK WALK AFTER THE SEARCH

STEP_HZ = 13e6


def stand_in(offset_hz):
    # 2.44 GHz sits between codes 15 and 16, offset_hz above code 15
    calls = []

    def measure(code):
        calls.append(code)
        return trim.TARGET_HZ + offset_hz - (code - 15) * STEP_HZ

    return measure, calls


def test_walk_known_answer():
    measure, calls = stand_in(4e6)
    code, freqs = trim.walk_bank_code(measure, 15, trim.TARGET_HZ)
    assert code == 15
    assert sorted(calls) == [14, 15, 16]
    errors = trim.neighbour_errors(freqs, code)
    assert errors["freq_error_below_mhz"] == pytest.approx(17.0)
    assert errors["freq_error_above_mhz"] == pytest.approx(-9.0)


@pytest.mark.parametrize("start", [11, 19])
def test_walk_in_both_directions(start):
    measure, calls = stand_in(-8e6)
    code, freqs = trim.walk_bank_code(measure, start, trim.TARGET_HZ)
    assert code == 14
    assert len(calls) == len(set(calls))
    assert {13, 14, 15} <= set(freqs)


@pytest.mark.parametrize("offset, end", [(600e6, 31), (-600e6, 0)])
def test_walk_stops_at_the_ends(offset, end):
    measure, calls = stand_in(offset)
    code, freqs = trim.walk_bank_code(measure, 15, trim.TARGET_HZ)
    assert code == end
    assert max(calls) <= 31 and min(calls) >= 0
    errors = trim.neighbour_errors(freqs, code)
    assert len(errors) == 1
    assert ("freq_error_below_mhz" in errors) == (end == 31)


def test_walk_measures_only_unknown_codes():
    measure, calls = stand_in(4e6)
    known = {code: measure(code) for code in (14, 15)}
    calls.clear()
    code, _ = trim.walk_bank_code(measure, 15, trim.TARGET_HZ, known)
    assert code == 15
    assert calls == [16]


def test_walk_picks_nearer_of_unequal_neighbours():
    # errors of +6 and -8 MHz, then +8 and -6 MHz, from either side
    for upper, lower in ((6e6, -8e6), (8e6, -6e6)):
        table = {code: trim.TARGET_HZ + upper + (10 - code) * 14e6 for code in range(11)}
        table.update({code: trim.TARGET_HZ + lower - (code - 11) * 14e6 for code in range(11, 32)})
        expected = 10 if abs(upper) < abs(lower) else 11
        for start in (4, 25):
            code, _ = trim.walk_bank_code(table.__getitem__, start, trim.TARGET_HZ)
            assert code == expected


def test_walk_fails_on_bad_frequency():
    with pytest.raises(trim.MeasureError):
        trim.walk_bank_code(lambda code: float("nan"), 15, trim.TARGET_HZ)
    with pytest.raises(trim.MeasureError):
        trim.walk_bank_code(lambda code: trim.TARGET_HZ + (code - 15) * STEP_HZ, 15, trim.TARGET_HZ)
    with pytest.raises(trim.MeasureError):
        trim.walk_bank_code(lambda code: 2.44e9, 32, trim.TARGET_HZ)


def test_disabled_deck_holds_en_low_without_seed():
    deck = trim.fixed_deck(15, 0, 5e-9, "10p", 0, "w.txt", enable="low")
    assert "Ven enx 0 0\n" in deck
    assert ".ic" not in deck
    assert ".ic v(outp)={vdd+0.0005}" in trim.fixed_deck(15, 0, 140e-9, "2p", 1, "w.txt")


def test_drawn_current_known_answer():
    t = np.linspace(0, 5e-9, 501)
    # ngspice counts current into the source's positive terminal, so a load reads negative
    wave = {"time": t, "i(Vsup)": -100e-6 + 20e-6 * np.sin(2 * np.pi * 1e9 * t), "i(Vbench)": np.full_like(t, -0.5e-3)}
    assert trim.drawn_current(wave, "i(Vsup)", 2e-9, 5e-9) == pytest.approx(100e-6, rel=1e-3)
    assert trim.drawn_current(wave, "i(Vbench)", 2e-9, 5e-9) == pytest.approx(0.5e-3)


def test_drawn_current_fails_without_data():
    t = np.linspace(0, 5e-9, 501)
    wave = {"time": t, "i(Vsup)": np.zeros_like(t)}
    with pytest.raises(trim.MeasureError):
        trim.drawn_current(wave, "i(Vbench)", 2e-9, 5e-9)
    with pytest.raises(trim.MeasureError):
        trim.drawn_current(wave, "i(Vsup)", 6e-9, 7e-9)


# SEARCH SCHEDULE

def done_wave(rise):
    time = np.linspace(0, 0.72e-6, 7201)
    done = np.where(time >= rise, 1.2, 0.0) if rise is not None else np.zeros_like(time)
    return {"time": time, "v(done)": done}


@pytest.mark.parametrize("rise, ended", [(475e-9, True), (514e-9, True), (516e-9, False), (None, False)])
def test_short_search_holds_only_an_early_done(rise, ended):
    end = trim.SCHEDULES[0][0]
    assert trim.search_ended(done_wave(rise), end, 1.2) is ended


def test_schedules_leave_the_enable_low_for_60_ns():
    for end, reenable, stop in trim.SCHEDULES:
        assert reenable - end == pytest.approx(60e-9)
        assert stop - reenable == pytest.approx(120e-9)
    assert trim.SCHEDULES[-1][0] > 0.95e-6
