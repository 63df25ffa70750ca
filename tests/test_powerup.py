from pathlib import Path

import numpy as np
import pytest

from kosvel import powerup
from kosvel.measure import MeasureError
from kosvel.power import RewriteError

FIXTURE = (Path(__file__).parents[1] / "benches" / "fixture.spice").read_text()


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_TANK_K", raising=False)


# DECK

def test_ramped_fixture_changes_the_supplies_and_iref_alone():
    ramped = powerup.ramped_fixture(FIXTURE)
    before = FIXTURE.splitlines()
    after = ramped.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [
        ("Vsup sup 0 {vdd}", "Vsup sup 0 pwl(0 0 2e-08 {vdd})"),
        ("Vbench supb 0 {vdd}", "Vbench supb 0 pwl(0 0 2e-08 {vdd})"),
        ("Iref vddb iref 25u", "Iref vddb iref pwl(0 0 2e-08 25u)"),
    ]


@pytest.mark.parametrize("text, message", [
    (FIXTURE.replace("Vsup sup 0 {vdd}\n", ""), "0 lines 'Vsup"),
    (FIXTURE.replace("Iref vddb iref 25u\n", "Iref vddb iref 25u\nIref vddb iref 25u\n"), "2 lines 'Iref"),
])
def test_ramped_fixture_refuses(text, message):
    with pytest.raises(RewriteError, match=message):
        powerup.ramped_fixture(text)


def test_power_up_deck_releases_the_reset_and_raises_en_with_the_supply(tmp_path):
    deck = powerup.power_up_deck(11, "w.txt", 340e-9, 1.39e-6, tmp_path / "fixture.spice")
    assert f'.include "{tmp_path / "fixture.spice"}"' in deck
    assert "benches/fixture.spice" not in deck
    assert "Ven enx 0 pwl(0 0 2e-08 {vdd})" in deck
    assert "Vrstn rst_n 0 pwl(0 0 3.4e-07 0 3.401e-07 {vdd})" in deck
    assert "Vtest test_en 0 0" in deck
    assert "tran 10p 1.39e-06 0 10p" in deck
    assert "2.0004e-08 0.000168" in deck  # 1 mV of charge at the end of the ramp


# CURRENT SETTLING

def test_binned_means():
    t = np.linspace(0, 100e-9, 100001)
    ripple = 50e-6 + 5e-6 * np.sin(2 * np.pi * 2.44e9 * t)
    mid, means = powerup.binned(t, ripple, 5e-9)
    assert mid[0] == pytest.approx(2.5e-9)
    assert len(mid) == 20
    assert np.allclose(means, 50e-6, rtol=2e-3)
    _, ramp = powerup.binned(t, t * 1e3, 10e-9)
    assert np.allclose(ramp, (np.arange(10) + 0.5) * 1e-5)


def test_binned_refuses_sparse_samples():
    with pytest.raises(MeasureError, match="fewer than 2 samples"):
        powerup.binned(np.array([0.0, 1e-9, 20e-9, 40e-9]), np.ones(4), 5e-9)


def step_response():
    t = np.arange(0, 1001) * 1e-9
    current = np.select([t < 100e-9, t < 150e-9, t < 250e-9, t < 400e-9], [0.0, 0.5, 1.3, 1.05], 1.0) * 80e-6
    return t, current


def test_settling_known_answer():
    t, current = step_response()
    figures = powerup.settling(t, current, 10e-9, 80e-6)
    assert figures["reference_peak_ratio"] == pytest.approx(1.3)
    assert figures["reference_90_ns"] == pytest.approx(140)
    assert figures["reference_within_10pct_ns"] == pytest.approx(240)
    assert figures["reference_within_2pct_ns"] == pytest.approx(390)


def test_settling_from_below_and_above():
    t, current = step_response()
    under = np.where((t >= 250e-9) & (t < 400e-9), 0.95 * 80e-6, current)
    figures = powerup.settling(t, under, 10e-9, 80e-6)
    assert figures["reference_within_10pct_ns"] == pytest.approx(240)
    assert figures["reference_within_2pct_ns"] == pytest.approx(390)


@pytest.mark.parametrize("scale, message", [(0.5, "never reaches 90%"), (1.5, "not within 10% of")])
def test_settling_refuses(scale, message):
    t, current = step_response()
    with pytest.raises(MeasureError, match=message):
        powerup.settling(t, np.where(t >= 150e-9, scale * 80e-6, current), 10e-9, 80e-6)


# WHOLE RUN

def synthetic_run(release, final_code=1):
    """Supply up at 20 ns, code 0 at 0.62 Vpp, code final_code and done 400 ns after the release."""
    vdd = 1.2
    stop = release + powerup.SEARCH_SPAN
    t = np.arange(0, stop, 1 / (2.44e9 * 32))
    decided = t >= release + 400e-9
    half = np.where(decided, 0.355, 0.31) * np.clip((t - 20e-9) / 20e-9, 0, 1)
    carrier = half * np.sin(2 * np.pi * 2.44e9 * t) / 2
    level = np.where(decided, vdd, 0.0)
    bits = {bit: np.where(decided & bool((final_code >> bit) & 1), vdd, 0.0) for bit in (2, 1, 0)}
    current = np.where(t < 300e-9, 0.0, np.where(t < 600e-9, 1.4, 1.0)) * 80e-6
    wave = {"time": t, "v(outp)": vdd + carrier, "v(outn)": vdd - carrier, "v(done)": level,
            "v(fail)": np.zeros_like(t), "v(flag)": level, "v(tail2)": bits[2], "v(tail1)": bits[1],
            "v(tail0)": bits[0], powerup.PROBE: current}
    return wave, vdd


def test_power_up_figures_known_answer():
    release = 1.018e-6
    wave, vdd = synthetic_run(release, final_code=2)
    figures = powerup.power_up_figures(wave, release, vdd)
    assert figures["vdd_low_ns"] == pytest.approx(18)
    assert figures["release_wait_ns"] == pytest.approx(1000)
    assert (figures["done"], figures["fail"], figures["tail_code"], figures["flag_at_end"]) == (1, 0, 2, 1)
    assert figures["search_ns"] == pytest.approx((release + 400e-9) * 1e9, abs=0.1)
    assert figures["amp_vpp"] == pytest.approx(0.71, rel=2e-3)
    assert figures["amp_code0_vpp"] == pytest.approx(0.62, rel=2e-3)
    assert figures["code0_within_10pct_ns"] == pytest.approx(20, abs=1)
    assert figures["reference_final_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["reference_peak_ratio"] == pytest.approx(1.4, rel=1e-3)
    assert figures["reference_within_10pct_ns"] == pytest.approx(582, abs=5)


def test_power_up_figures_refuse_a_code_change_before_the_first_decision():
    release = 1.018e-6
    wave, vdd = synthetic_run(release)
    early = (wave["time"] > release + 200e-9)
    wave["v(tail0)"] = np.where(early, vdd, 0.0)
    with pytest.raises(MeasureError, match="code-0 window"):
        powerup.power_up_figures(wave, release, vdd)


def test_power_up_figures_refuse_a_missing_probe():
    release = 1.018e-6
    wave, vdd = synthetic_run(release)
    del wave[powerup.PROBE]
    with pytest.raises(MeasureError, match="no i\\(v.xdut"):
        powerup.power_up_figures(wave, release, vdd)


def test_power_up_figures_read_a_moving_code_0_only_when_asked():
    release = 1.018e-6
    wave, vdd = synthetic_run(release)
    t = wave["time"]
    growing = 1 + 0.2 * np.clip((t - release) / 300e-9, 0, 1)
    wave["v(outp)"] = vdd + (wave["v(outp)"] - vdd) * growing
    wave["v(outn)"] = vdd + (wave["v(outn)"] - vdd) * growing
    with pytest.raises(MeasureError, match="amplitude moves"):
        powerup.power_up_figures(wave, release, vdd)
    figures = powerup.power_up_figures(wave, release, vdd, settled=False)
    assert "code0_within_10pct_ns" not in figures
    assert 0.62 * 1.1 < figures["amp_code0_vpp"] < 0.62 * 1.2
