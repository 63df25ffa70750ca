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
    frequency_run = trim.fixed_deck(0, 4, 36e-9, "2p", 200, "w.txt", start_up=False)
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
