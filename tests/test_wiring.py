import json
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from kosvel import wiring

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "layout" / "kosvel_core.gds"
CORE_TERMINALS = ROOT / "build" / "layout" / "kosvel_core_terminals.json"


def write(tmp_path, shapes, terminals):
    """A one-cell GDS of (layer name, box in um) and its terminal file."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    numbers = {**{name: value[0] for name, value in wiring.METALS.items()},
               **{name: value[0] for name, value in wiring.CUTS.items()}}
    for layer, box in shapes:
        cell.shapes(layout.layer(numbers[layer], 0)).insert(db.DBox(*box))
    gds = tmp_path / "sample.gds"
    layout.write(str(gds))
    table = tmp_path / "sample_terminals.json"
    table.write_text(json.dumps({"cell": "sample", "terminals": [
        {"net": net, "layer": layer, "box": list(box), "device": {"type": kind}}
        for net, layer, box, kind in terminals]}))
    return gds, table


def network(tmp_path, shapes, terminals, net="n"):
    gds, table = write(tmp_path, shapes, terminals)
    return wiring.Geometry(gds, table).network(net)


# RESISTANCE OF SIMPLE SHAPES
def test_strip_counts_squares(tmp_path):
    strip = network(tmp_path, [("M2", (-0.5, 0, 20.5, 1))],
                    [("n", "M2", (-0.5, 0, 0, 1), "pin"), ("n", "M2", (20, 0, 20.5, 1), "port")])
    near, far = strip.terminals
    assert strip.resistance([near], [far]) == pytest.approx(20 * wiring.sheet("M2"), rel=2e-3)


def test_sheet_is_raised_to_85c():
    assert wiring.sheet("M2") == pytest.approx(0.088 * (1 + 3500e-6 * 58))
    assert wiring.sheet("TM2") == pytest.approx(0.011 * (1 + 3800e-6 * 58))


@pytest.mark.parametrize("count", [1, 4, 9])
def test_via_array_divides_the_cut(tmp_path, count):
    side = int(count ** 0.5)
    shapes = [("M1", (0, 0, 2, 2)), ("M2", (0, 0, 2, 2))]
    for i in range(side):
        for j in range(side):
            x, y = 0.3 + i * 0.5, 0.3 + j * 0.5
            shapes.append(("Via1", (x, y, x + 0.19, y + 0.19)))
    stack = network(tmp_path, shapes, [("n", "M1", (0, 0, 2, 2), "pin"), ("n", "M2", (0, 0, 2, 2), "port")])
    bottom, top = stack.terminals
    assert stack.resistance([bottom], [top]) == pytest.approx(wiring.cut_resistance("Via1") / count, rel=1e-3)


def test_drop_follows_the_current(tmp_path):
    strip = network(tmp_path, [("M3", (0, 0, 10, 0.5))],
                    [("n", "M3", (0, 0, 0.5, 0.5), "pin"), ("n", "M3", (9.5, 0, 10, 0.5), "port")])
    near, far = strip.terminals
    voltage = strip.voltages([(far, 1e-3)], [near])
    assert voltage[1] == pytest.approx(1e-3 * 18 * wiring.sheet("M3"), rel=2e-3)
    assert voltage[0] == 0


def test_density_of_a_narrow_line(tmp_path):
    line = network(tmp_path, [("M2", (0, 0, 10, 0.3))],
                   [("n", "M2", (0, 0, 0.3, 0.3), "pin"), ("n", "M2", (9.7, 0, 10, 0.3), "port")])
    near, far = line.terminals
    worst = line.currents([(far, 0.9e-3)], [near])
    value, limit, _, ratio = worst["M2"]
    assert (value, limit) == pytest.approx((0.9, 0.6), rel=1e-3)
    assert ratio > 1


# FAULTS
def test_terminal_without_geometry_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no geometry"):
        network(tmp_path, [("M2", (0, 0, 10, 1))],
                [("n", "M2", (0, 0, 1, 1), "pin"), ("n", "M2", (20, 0, 21, 1), "port")])


def test_split_net_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="separate pieces"):
        network(tmp_path, [("M2", (0, 0, 5, 1)), ("M2", (6, 0, 10, 1))],
                [("n", "M2", (0, 0, 1, 1), "pin"), ("n", "M2", (9, 0, 10, 1), "port")])


def test_shorted_nets_fail(tmp_path):
    gds, table = write(tmp_path, [("M2", (0, 0, 10, 1))],
                       [("n", "M2", (0, 0, 1, 1), "pin"), ("m", "M2", (9, 0, 10, 1), "port")])
    geometry = wiring.Geometry(gds, table)
    geometry.network("n")
    with pytest.raises(wiring.WiringError, match="shorted"):
        geometry.network("m")


def test_missing_net_fails(tmp_path):
    gds, table = write(tmp_path, [("M2", (0, 0, 10, 1))], [("n", "M2", (0, 0, 1, 1), "pin")])
    with pytest.raises(wiring.WiringError, match="no terminal"):
        wiring.Geometry(gds, table).network("vss")


def test_missing_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kosvel.wiring", str(tmp_path / "none.gds"),
                             str(tmp_path / "none.json")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "missing file" in result.stderr


# DRAWN CORE
def test_core_meets_its_wiring_bounds():
    if not (CORE.is_file() and CORE_TERMINALS.is_file()):
        subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "kosvel.wiring", str(CORE), str(CORE_TERMINALS)],
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert "error:" not in result.stderr, result.stderr
    lines = result.stdout.splitlines()
    for leg in wiring.LEGS:
        for net in ("c" + leg, "e" + leg, "vss"):
            assert any(line.split()[:3] == ["leg", leg, net] for line in lines), (leg, net)
    for net in ("s0", "r0", "vss"):
        assert any(line.split()[:2] == ["diode", net] for line in lines), net
    assert any(line.startswith("tail units spread") for line in lines)
    assert any(line.startswith("vss  pin to worst device") for line in lines)
    assert any(line.startswith("vdd ") for line in lines)
    for bit in range(wiring.BANK_BITS):
        for side in "ab":
            assert any(line.split()[:2] == [str(bit), "%s%d" % (side, bit)] for line in lines), (side, bit)
    for net in ("outp", "outn"):
        assert any(line.split()[:1] == [net] and "bound" in line for line in lines), net
    assert any(line.startswith("outp - outn") for line in lines)
    assert "capacitance-only" in result.stdout
    assert result.returncode == 0, result.stdout
