import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COILS = ROOT / "models" / "coils.spice"
CARRIER_HZ = 2.44e9


def coil_impedance(tmp_path, lines, probe):
    deck = tmp_path / "coil.sp"
    deck.write_text("\n".join([
        "* coil impedance at the carrier",
        f".include {COILS}",
        *lines,
        ".options temp=27 tnom=27",
        ".control",
        f"ac lin 1 {CARRIER_HZ} {CARRIER_HZ}",
        f"let z = {probe}",
        "let q = imag(z)/real(z)",
        "let l_nh = imag(z)/(2*pi*frequency)*1e9",
        'echo "q = $&q"',
        'echo "l_nh = $&l_nh"',
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for name in ("q", "l_nh"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
        assert len(found) == 1, f"{name} not printed once:\n{result.stdout[-2000:]}"
        values[name] = float(found[0])
    return values


TANK = (["I1 b a dc 0 ac 1"], "v(a)-v(b)", "a b 0 0")
GATE = (["I1 0 a dc 0 ac 1"], "v(a)", "a 0 0")


# SPIRALS AND COILS
@pytest.mark.parametrize("cell, drive, q", [("kosvel_tank_spiral", TANK, 10), ("kosvel_gate_spiral", GATE, 8)])
def test_spiral_keeps_the_q_of_the_specification(tmp_path, cell, drive, q):
    source, probe, nodes = drive
    values = coil_impedance(tmp_path, [f"XS {nodes} {cell}", *source], probe)
    assert values["q"] == pytest.approx(q, rel=0.015), values


def test_tank_spiral_is_2_5_nh(tmp_path):
    source, probe, nodes = TANK
    values = coil_impedance(tmp_path, [f"XS {nodes} kosvel_tank_spiral", *source], probe)
    assert values["l_nh"] == pytest.approx(2.5, rel=0.05), values


@pytest.mark.parametrize("cell, drive, low, high", [("kosvel_tank_coil", TANK, 9.0, 10), ("kosvel_gate_coil", GATE, 7.5, 8)])
def test_leads_cost_a_little_q(tmp_path, cell, drive, low, high):
    source, probe, nodes = drive
    values = coil_impedance(tmp_path, [f"XS {nodes} {cell}", *source], probe)
    assert low < values["q"] < high, values


def test_missing_coil_fails(tmp_path):
    with pytest.raises(AssertionError):
        coil_impedance(tmp_path, ["XS a 0 0 kosvel_no_such_coil", "I1 0 a dc 0 ac 1"], "v(a)")
