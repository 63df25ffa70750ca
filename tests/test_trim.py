import numpy as np
import pytest

from kosvel import trim
from kosvel.measure import pick_bank_code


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
    assert "d_cosim" not in deck


def test_forced_deck_sets_the_code_through_the_controller():
    deck = trim.fixed_deck(3, 6, 36e-9, "2p", 200, "w.txt", forced=True)
    assert "Vtest test_en 0 {vdd}" in deck
    assert "Vtt2 test_tail2 0 {vdd*1}" in deck
    assert "Vtt1 test_tail1 0 {vdd*1}" in deck
    assert "Vtt0 test_tail0 0 {vdd*0}" in deck
    assert "[fail done tail2x tail1x tail0x] bridge_out" in deck
    assert "Vt2 tail2x" not in deck


def test_fixed_deck_seed_and_enable():
    start_up = trim.fixed_deck(0, 4, 140e-9, "2p", 1, "w.txt")
    assert ".ic" not in start_up
    assert "Iseed outn outp pwl(0 0 2e-12 0 4e-12 0.000168 1.2e-11 0.000168 1.4e-11 0)" in start_up
    assert "Ven enx 0 pwl(0 0 100p {vdd})" in start_up
    frequency_run = trim.fixed_deck(0, 4, 36e-9, "2p", 200, "w.txt", enable="high")
    assert "{vdd+0.1}" in frequency_run
    assert "Ven enx 0 {vdd}" in frequency_run


def test_seed_charge_is_one_millivolt_on_the_tank():
    # 2.5 nH and 32 pH of leads tuned to 2.44 GHz
    capacitance = 1 / ((2 * np.pi * trim.TARGET_HZ) ** 2 * 2.532e-9)
    assert trim.SEED_CHARGE_PER_MV == pytest.approx(capacitance * 1e-3, rel=0.01)


def test_search_deck_seeds_both_enables_and_holds_the_test_input_low():
    end, reenable, stop = trim.SCHEDULES[0]
    deck = trim.search_deck(13, "w.txt", trim.SCHEDULES[0])
    assert "Vtest test_en 0 0" in deck
    assert f"{reenable + 4e-12:.6g} 0.000168" in deck
    assert "4e-12 0.000168" in deck
    assert ".ic" not in deck
    assert f"{end:.6g} {{vdd}} {end + 100e-12:.6g} 0" in deck


def test_search_deck_places_the_en_pulse():
    deck = trim.search_deck(13, "w.txt", trim.SCHEDULES[1], trim.EN_PULSE)
    assert "3.1e-07 {vdd} 3.101e-07 0 3.25e-07 0 3.251e-07 {vdd}" in deck


def test_unloaded_controller_fails_the_run(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho '/tmp/missing.vvp: Unable to open input file.'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(trim.SimulationError, match="controller did not load"):
        trim.run_ngspice("search", "title\n.end\n", tmp_path)
    assert not trim.cosim_unloaded("Circuit: kosvel\nNo. of Data Rows : 10\n")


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


def test_bracket_known_answer():
    measure, calls = stand_in(4e6)
    code, freqs = trim.bracket_bank_code(measure, 15, trim.TARGET_HZ, trim.BANK_STEP_HZ)
    assert code == 15
    assert sorted(calls) == [15, 16]
    errors = trim.neighbour_errors(freqs, code)
    assert errors == {"freq_error_above_mhz": pytest.approx(-9.0)}


@pytest.mark.parametrize("start", [0, 6, 11, 19, 31])
def test_bracket_from_any_start(start):
    measure, calls = stand_in(-8e6)
    code, freqs = trim.bracket_bank_code(measure, start, trim.TARGET_HZ, trim.BANK_STEP_HZ)
    assert code == 14
    assert len(calls) == len(set(calls))
    assert {14, 15} <= set(freqs)


@pytest.mark.parametrize("offset, end", [(600e6, 31), (-600e6, 0)])
def test_bracket_stops_at_the_ends(offset, end):
    measure, calls = stand_in(offset)
    code, _ = trim.bracket_bank_code(measure, 15, trim.TARGET_HZ, trim.BANK_STEP_HZ)
    assert code == end
    assert max(calls) <= 31 and min(calls) >= 0


def test_bracket_measures_only_unknown_codes():
    measure, calls = stand_in(4e6)
    known = {code: measure(code) for code in (14, 15)}
    calls.clear()
    code, _ = trim.bracket_bank_code(measure, 15, trim.TARGET_HZ, trim.BANK_STEP_HZ, known)
    assert code == 15
    assert calls == [16]


def test_bracket_lands_where_the_full_pick_does():
    # uneven steps of 5 to 18 MHz, the target swept across them
    steps = [5e6 + (code * 7919 % 14) * 1e6 for code in range(31)]
    table = {0: 2.58e9}
    for code, step in enumerate(steps, start=1):
        table[code] = table[code - 1] - step
    for target in np.linspace(table[31] - 5e6, table[0] + 5e6, 301):
        expected, _ = pick_bank_code(table.__getitem__, target)
        for start in (0, 10, 31):
            code, _ = trim.bracket_bank_code(table.__getitem__, start, target, trim.BANK_STEP_HZ)
            assert code == expected


def test_bracket_fails_on_bad_frequency():
    with pytest.raises(trim.MeasureError):
        trim.bracket_bank_code(lambda code: float("nan"), 15, trim.TARGET_HZ, trim.BANK_STEP_HZ)
    with pytest.raises(trim.MeasureError):
        trim.bracket_bank_code(lambda code: trim.TARGET_HZ + (code - 15) * STEP_HZ, 15, trim.TARGET_HZ,
                               trim.BANK_STEP_HZ)
    with pytest.raises(trim.MeasureError):
        trim.bracket_bank_code(lambda code: 2.44e9, 32, trim.TARGET_HZ, trim.BANK_STEP_HZ)


def test_disabled_deck_holds_en_low_without_seed():
    deck = trim.fixed_deck(15, 0, 5e-9, "10p", 0, "w.txt", enable="low")
    assert "Ven enx 0 0\n" in deck
    assert ".ic" not in deck and "Iseed" not in deck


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
        assert stop - reenable == pytest.approx(60e-9)
    assert trim.SCHEDULES[-1][0] > 0.95e-6


# VOLTAGE STRESS

def stress_wave():
    phase = np.linspace(0, 2 * np.pi, 9)
    wave = {"v(outp)": 1.2 + 0.4 * np.sin(phase), "v(outn)": 1.2 - 0.4 * np.sin(phase),
            "v(gp)": 1.2 - 0.8 * np.sin(phase), "v(gn)": 1.2 + 0.7 * np.sin(phase),
            "v(src)": np.full(9, 0.5)}
    for bit in range(5):
        wave[f"v(a{bit})"] = 1.2 + 0.1 * bit * np.sin(phase)
        wave[f"v(b{bit})"] = 1.2 - 0.05 * bit * np.sin(phase)
    return wave


def test_stresses_known_answer():
    probes = {name: name for name in ["gp", "gn", "src"] + [f"{side}{bit}" for side in "ab" for bit in range(5)]}
    figures = trim.stresses(stress_wave(), probes, 0b01010)
    assert figures["pair_vgs_max_v"] == pytest.approx(2.0 - 0.5)
    assert figures["pair_vgd_max_v"] == pytest.approx(1.2)
    assert figures["pair_vds_max_v"] == pytest.approx(1.1)
    # bits 0, 2 and 4 are off, bit 4 the worst
    assert figures["switch_vds_max_v"] == pytest.approx(0.6)
    assert figures["switch_vg_max_v"] == pytest.approx(1.6)
    assert "switch_vds_max_v" not in trim.stresses(stress_wave(), probes, 31)


def test_stress_probes_follow_the_netlist():
    merged = trim.stress_probes("X2 xb_b4 bank4 xb_a4 vss sg13_lv_nmos")
    schematic = trim.stress_probes("XS4 a4 bank4 b4 vss sg13_lv_nmos")
    assert merged["a4"] == "xdut.xin.xosc.xcore.xb_a4"
    assert schematic["b0"] == "xdut.xin.xosc.xcore.xb.b0"
    assert merged["src"] == schematic["src"] == "xdut.xin.xosc.xcore.src"


TRANSIENT_OP_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_failed_operating_point_fails_the_deck():
    deck = trim.fixed_deck(15, 0, 5e-9, "10p", 0, "w.txt", enable="low")
    assert trim.operating_point_failed(TRANSIENT_OP_LOG, deck)
    assert not trim.operating_point_failed("Note: Dynamic gmin stepping completed\n", deck)


def test_a_stated_transient_op_passes():
    deck = "Kosvel deck\n* transient op: the latch has no DC state\n.end\n"
    assert not trim.operating_point_failed(TRANSIENT_OP_LOG, deck)
    assert trim.operating_point_failed(TRANSIENT_OP_LOG, "Kosvel deck\n* transient op:\n.end\n")


def test_held_reads_cover_every_corner_of_temperature_and_supply():
    assert sorted(trim.HELD_CONDITIONS) == [(0, 1.08), (0, 1.32), (85, 1.08), (85, 1.32)]
    assert [trim.held_label(*case) for case in trim.HELD_CONDITIONS] == ["0c_1v08", "0c_1v32", "85c_1v08", "85c_1v32"]
    start, stop = trim.HELD_WINDOW
    assert (stop - start) * 2.40e9 >= 41


def test_held_deck_reads_its_own_header(tmp_path):
    header = tmp_path / "held.spice"
    deck = trim.fixed_deck(11, 2, 30e-9, "2p", 390, "w.txt", enable="high", forced=True, header=header)
    assert f'.include "{header}"' in deck
    assert ".ic v(outp)={vdd+0.195} v(outn)={vdd-0.195}" in deck
