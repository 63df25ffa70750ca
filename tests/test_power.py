from pathlib import Path

import pytest

from kosvel import power, trim
from kosvel.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
DEMO = (CASES / "power_demo.spice").read_text()
DEMO_BLOCKS = {"XA": "alpha", "XB": "beta"}
VECTORS = power.probe_vectors()
WINDOW = (15e-9, 30e-9)


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_TANK_K", raising=False)


# SUPPLY REWRITE

def test_split_known_answer():
    expected = (CASES / "power_demo_split.spice").read_text()
    assert power.split_supply(DEMO, "demo_inner", DEMO_BLOCKS) == expected
    assert power.split_supply(DEMO, "DEMO_INNER", {"xa": "alpha", "xb": "beta"}) == expected


@pytest.mark.parametrize("subckt, blocks, message", [
    ("missing_inner", DEMO_BLOCKS, "no .subckt missing_inner"),
    ("demo_inner", {"XA": "alpha", "XZ": "zeta"}, "no instance XZ"),
    ("demo_inner", {"XC": "gamma"}, "no vdd pin"),
    ("demo_inner", {"R1": "load"}, "not a subcircuit instance"),
    ("demo_load", {"R1": "load"}, "no port vdd"),
])
def test_split_refuses(subckt, blocks, message):
    with pytest.raises(power.RewriteError, match=message):
        power.split_supply(DEMO, subckt, blocks)


@pytest.mark.parametrize("text, message", [
    (DEMO + DEMO, "defined 2 times"),
    (DEMO.replace(".ends demo_inner\n", ""), "inside demo_inner"),
    (DEMO.split(".ends demo_inner")[0], "has no .ends"),
    (DEMO.replace("XB out vss\n", "XB out vss\n* note\n"), "follows no element"),
])
def test_split_refuses_a_malformed_netlist(text, message):
    with pytest.raises(power.RewriteError, match=message):
        power.split_supply(text, "demo_inner", DEMO_BLOCKS)


BEFORE = ["XA vdd vss demo_load r=1k", "R1 out vss 8k"]
PROBE = "Vprobe_alpha vdd_alpha vdd 0"


def test_same_instances_accepts_the_probes():
    after = ["XA vdd_alpha vss demo_load r=1k", "R1 out vss 8k", "", "* SUPPLY PROBES", PROBE]
    power.check_same_instances(BEFORE, after, ["Vprobe_alpha"])


@pytest.mark.parametrize("after", [
    ["R1 out vss 8k", PROBE],
    ["XA vdd_alpha vss demo_pair", "R1 out vss 8k", PROBE],
    ["R1 out vss 8k", "XA vdd_alpha vss demo_load r=1k", PROBE],
    ["XA vdd_alpha vss demo_load r=1k", "R1 out vss 8k", "XQ out vss demo_load", PROBE],
    ["XA vdd_alpha vss demo_load r=1k", "R1 out vss 8k"],
])
def test_same_instances_refuses_a_changed_list(after):
    with pytest.raises(power.RewriteError, match="element list changed"):
        power.check_same_instances(BEFORE, after, ["Vprobe_alpha"])


def test_every_supply_user_of_the_macro_is_probed():
    lines = power.probed_netlist().splitlines()
    for blocks in power.PROBED.values():
        for name, block in blocks.items():
            nodes = next(line for line in lines if line.split()[:1] == [name]).split()
            assert f"vdd_{block}" in nodes
            assert f"Vprobe_{block} vdd_{block} vdd 0" in lines
    assert "XLT outp outn vdd_core_tap vss kosvel_tank_coil" in lines
    instances = [line.split() for line in lines if line.startswith("X")]
    assert not [nodes for nodes in instances if "vdd" in nodes[1:]]
    assert sum(line.startswith(".subckt") for line in lines) == 2


def test_missing_source_fails(tmp_path):
    sources = dict(power.SOURCES, kosvel_inner=tmp_path / "none.spice")
    with pytest.raises(power.RewriteError, match="cannot read"):
        power.probed_netlist(sources=sources)


# DECK

def frequency_deck():
    return trim.fixed_deck(13, 1, power.RUN_STOP, "2p", power.KICK_MV, "w.txt", enable="high")


def test_deck_reads_the_copy_first_and_writes_every_probe():
    lines = power.probed_deck(frequency_deck(), "/run/copy.spice", VECTORS).splitlines()
    copy = lines.index('.include "/run/copy.spice"')
    assert lines[copy + 1].endswith('/circuits/kosvel_oscillator.spice"')
    assert lines[copy + 2].endswith('/circuits/kosvel.spice"')
    for command in ("save", "wrdata"):
        words = next(line for line in lines if line.split()[:1] == [command]).split()
        assert "i(Vsup)" in words
        assert set(VECTORS.values()) <= set(words)


def test_deck_without_the_oscillator_include_fails():
    deck = "\n".join(line for line in frequency_deck().splitlines() if "kosvel_oscillator" not in line)
    with pytest.raises(power.RewriteError, match="0 includes"):
        power.probed_deck(deck, "/run/copy.spice", VECTORS)


def test_deck_with_two_save_lines_fails():
    deck = frequency_deck().replace("tran ", "save v(flag)\ntran ")
    with pytest.raises(power.RewriteError, match="2 save lines"):
        power.probed_deck(deck, "/run/copy.spice", VECTORS)


# NGSPICE AND THE COPY

def demo_deck(folder, copy_first):
    copy = folder / "demo_probed.spice"
    copy.write_text(power.split_supply(DEMO, "demo_inner", DEMO_BLOCKS))
    includes = [f'.include "{copy}"', f'.include "{CASES / "power_demo.spice"}"']
    if not copy_first:
        includes.reverse()
    vectors = "i(Vsup) i(v.xdut.xin.vprobe_alpha) i(v.xdut.xin.vprobe_beta)"
    return "\n".join(["Supply probes on the demo netlist", *includes, "Vsup vdd 0 1", "XDUT vdd 0 out demo",
                      ".control", f"save {vectors}", "tran 0.1n 2n", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata demo.txt {vectors}", ".endc", ".end", ""])


def test_ngspice_takes_the_copy_included_first(tmp_path):
    wave = trim.simulate("demo", demo_deck(tmp_path, copy_first=True), tmp_path)
    assert trim.drawn_current(wave, "i(v.xdut.xin.vprobe_alpha)", 1e-9, 2e-9) == pytest.approx(1e-3, rel=1e-6)
    assert trim.drawn_current(wave, "i(v.xdut.xin.vprobe_beta)", 1e-9, 2e-9) == pytest.approx(0.5e-3, rel=1e-6)
    assert trim.drawn_current(wave, "i(Vsup)", 1e-9, 2e-9) == pytest.approx(1.5e-3, rel=1e-6)


def test_ngspice_ignores_a_copy_included_last(tmp_path):
    with pytest.raises(trim.SimulationError):
        trim.simulate("demo", demo_deck(tmp_path, copy_first=False), tmp_path)


# CODES

def test_held_codes():
    assert power.held_codes("typical") == (11, 1)
    assert power.held_codes("slow_cold") == (7, 1)
    assert power.held_codes("fast_hot") == (15, 2)


def test_corner_without_held_codes_fails():
    with pytest.raises(MeasureError, match="fast_cold"):
        power.held_codes("fast_cold")


# FIGURES
# The known waveform draws twice its steady currents before 15 ns.

def test_known_waveform():
    wave = read_wrdata(CASES / "power_wave_known.txt")
    figures = power.block_figures(*power.supply_split(wave, WINDOW, VECTORS), "power_mw", 1.2e3)
    expected = {"core": 1.92, "bias": 0.24, "buffer": 0.96, "detector": 0.024, "comparator": 0.048,
                "decoupling": 0.0, "core_tap": 1.908, "core_cell": 0.012, "sum": 3.192, "total": 3.192}
    assert set(figures) == {f"power_mw_{name}" for name in expected}
    for name, value in expected.items():
        assert figures[f"power_mw_{name}"] == pytest.approx(value, rel=1e-9, abs=1e-12)


def test_idle_figures_are_in_microamperes():
    wave = read_wrdata(CASES / "power_wave_known.txt")
    figures = power.block_figures(*power.supply_split(wave, WINDOW, VECTORS), "idle_ua", 1e6)
    assert figures["idle_ua_bias"] == pytest.approx(200.0)
    assert figures["idle_ua_total"] == pytest.approx(2660.0)


def test_probes_read_with_the_wrong_sign_fail():
    wave = read_wrdata(CASES / "power_wave_known.txt")
    for vector in VECTORS.values():
        wave[vector] = -wave[vector]
    with pytest.raises(MeasureError, match="add up"):
        power.supply_split(wave, WINDOW, VECTORS)


def test_missing_probe_fails():
    wave = read_wrdata(CASES / "power_wave_no_probe.txt")
    with pytest.raises(MeasureError, match="vprobe_detector"):
        power.supply_split(wave, WINDOW, VECTORS)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(CASES / "power_wave_garbled.txt")


@pytest.mark.parametrize("parts, passes", [
    ({"a": 0.6e-3, "b": 0.395e-3}, True),
    ({"a": 0.395e-3, "b": 0.6e-3}, True),
    ({"a": 0.6e-3, "b": 0.42e-3}, False),
    ({"a": 0.42e-3, "b": 0.6e-3}, False),
    ({"a": 0.6e-3, "b": 0.38e-3}, False),
    ({"a": 0.38e-3, "b": 0.6e-3}, False),
])
def test_sum_within_one_percent(parts, passes):
    if passes:
        power.check_sum(parts, 1e-3, 1e-3, "test")
    else:
        with pytest.raises(MeasureError, match="add up"):
            power.check_sum(parts, 1e-3, 1e-3, "test")


def test_sum_of_a_small_part_is_held_to_the_supply_total():
    power.check_sum({"tap": 1.5e-9, "cell": 0.2e-9}, 1.0e-9, 100e-6, "core")
    with pytest.raises(MeasureError, match="add up"):
        power.check_sum({"tap": 3e-6, "cell": 0.0}, 1.0e-6, 100e-6, "core")


@pytest.mark.parametrize("total", [0.0, -1e-3])
def test_supply_that_delivers_nothing_fails(total):
    with pytest.raises(MeasureError, match="not positive"):
        power.check_sum({"a": 1e-3}, total, total, "test")
