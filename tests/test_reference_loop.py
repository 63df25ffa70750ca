from pathlib import Path

import numpy as np
import pytest

from kosvel import reference_loop
from kosvel.measure import MeasureError
from kosvel.power import RewriteError

CASES = Path(__file__).parent / "cases"
BIAS = (CASES / "reference_loop_bias.spice").read_text()


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_answer(gain, first, second):
    # (1 + u / first^2)(1 + u / second^2) = gain^2 with u the squared unity frequency
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    u = (-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return unity, margin


FREQ = np.logspace(3, 9, 301)


# LOOP OPENING

def test_opened_bias_known_answer():
    expected = (CASES / "reference_loop_opened.spice").read_text()
    assert reference_loop.opened_bias(BIAS) == expected


@pytest.mark.parametrize("text, message", [
    (BIAS.replace("XPB ob f ot", "XPQ ob f ot"), "no instance XPB"),
    (BIAS.replace("XPB ob f ot", "XPB ob g ot"), "has no f pin"),
    (BIAS.replace(".subckt kosvel_bias", ".subckt kosvel_other"), "no .subckt kosvel_bias"),
    (BIAS + BIAS, "defined 2 times"),
    (BIAS.replace(".ends kosvel_bias\n", ""), "inside kosvel_bias"),
])
def test_opened_bias_refuses(text, message):
    with pytest.raises(RewriteError, match=message):
        reference_loop.opened_bias(text)


# STABILITY

@pytest.mark.parametrize("gain, first, second", [(10, 1e5, 2e6), (100, 1e4, 3e6), (10, 2e6, 1e5)])
def test_two_pole_loop_known_answer(gain, first, second):
    figures = reference_loop.stability(FREQ, two_pole(FREQ, gain, first, second))
    unity, margin = two_pole_answer(gain, first, second)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_third_pole_lowers_the_margin():
    loop = two_pole(FREQ, 10, 1e5, 2e6)
    lower = loop / (1 + 1j * FREQ / 5e6)
    assert (reference_loop.stability(FREQ, lower)["phase_margin_deg"]
            < reference_loop.stability(FREQ, loop)["phase_margin_deg"] - 5)


@pytest.mark.parametrize("loop, message", [
    (-two_pole(FREQ, 10, 1e5, 2e6), "not negative"),
    (two_pole(FREQ, 0.5, 1e5, 2e6), "not above 1"),
    (two_pole(FREQ, 1e9, 1e5, 1e9), "stays above 1"),
    (two_pole(FREQ, 10, 1e5, 2e6) * (1 + FREQ / 1e7) ** 3, "rises through 1 again"),
])
def test_stability_refuses(loop, message):
    with pytest.raises(MeasureError, match=message):
        reference_loop.stability(FREQ, loop)


def test_stability_refuses_falling_frequencies():
    with pytest.raises(MeasureError, match="do not rise"):
        reference_loop.stability(FREQ[::-1], two_pole(FREQ[::-1], 10, 1e5, 2e6))


# WAVE FILE

def test_read_loop_round_trip(tmp_path):
    loop = two_pole(FREQ, 10, 1e5, 2e6)
    path = tmp_path / "loop.txt"
    rows = "".join(f"{f:.10g} {value.real:.10g} {value.imag:.10g}\n" for f, value in zip(FREQ, loop))
    path.write_text("frequency loop_re loop_im\n" + rows)
    freq, read = reference_loop.read_loop(path)
    assert np.allclose(freq, FREQ, rtol=1e-9)
    assert np.allclose(read, loop, rtol=1e-8)


@pytest.mark.parametrize("name, message", [
    ("reference_loop_garbled.txt", "not a number"),
    ("reference_loop_no_imag.txt", "header"),
    ("reference_loop_time.txt", "header"),
    ("missing.txt", "cannot read"),
])
def test_read_loop_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        reference_loop.read_loop(CASES / name)


def test_loop_deck_puts_the_opened_bias_ahead_of_the_cells(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_TANK_K", raising=False)
    lines = reference_loop.loop_deck(11, 1, tmp_path / "opened.spice", "loop.txt").splitlines()
    copy = lines.index(f'.include "{tmp_path / "opened.spice"}"')
    assert lines[copy + 1] == f'.include "{tmp_path / "cells.spice"}"'
    assert "let loop = -v(xdut.xin.xbias.f)/v(xdut.xin.xbias.f_loop)" in lines
    assert "Ven enx 0 {vdd}" in lines
    assert "Vt0 tail0x 0 {vdd*1}" in lines
