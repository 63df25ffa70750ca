import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"
CASES = Path(__file__).parent / "cases"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def near(expected):
    # The default absolute tolerance of approx (1e-12) would hide every area and capacitance here.
    return pytest.approx(expected, rel=1e-6, abs=0)


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpfa])?", text, re.IGNORECASE)
    assert match, text
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def run(case, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(case), str(output)],
                            capture_output=True, text=True)
    return result, output


def merged(case, tmp_path):
    result, output = run(CASES / case, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert lines[-1].startswith(".ends")
    devices, capacitors, resistors = [], [], []
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        if words[0][0] in "Xx":
            devices.append({"name": words[0], "nodes": positional[1:-1], "model": positional[-1],
                            **{key: number(value) for key, value in params.items()}})
        elif words[0][0] in "Cc":
            capacitors.append((frozenset(positional[1:3]), number(positional[3])))
        else:
            resistors.append(positional)
    return header, devices, capacitors, resistors, result.stderr


def area_on(device, net):
    drain, _, source, _ = device["nodes"]
    return (device["ad"] if drain == net else 0.0) + (device["as"] if source == net else 0.0)


def perimeter_on(device, net):
    drain, _, source, _ = device["nodes"]
    return (device["pd"] if drain == net else 0.0) + (device["ps"] if source == net else 0.0)


# KNOWN ANSWER

def test_four_fingers_become_one_device(tmp_path):
    header, devices, capacitors, resistors, summary = merged("merge_known.spice", tmp_path)
    assert header.split() == [".subckt", "known", "d", "g", "s", "vss"]
    assert len(devices) == 1
    device = devices[0]
    assert device["model"] == "sg13_lv_nmos"
    assert sorted(device["nodes"][::2]) == ["d", "s"] and device["nodes"][1::2] == ["g", "vss"]
    assert device["w"] == near(2e-6)
    assert device["l"] == near(0.13e-6)
    assert device["m"] == 4
    assert "ng" not in device
    assert device["pre_layout"] == 0
    for key, value in (("ad", 0.5e-12), ("as", 0.5e-12), ("pd", 2.5e-6), ("ps", 2.5e-6)):
        assert device[key] == near(value)
    assert resistors == [["Rfloat0", "g", "0", "1meg"]]
    assert len(capacitors) == 2
    assert "5 devices in, 2 out" in summary
    assert "2 capacitors kept" in summary


def test_swapped_fingers_keep_areas_on_their_nets(tmp_path):
    _, devices, _, _, _ = merged("merge_swapped.spice", tmp_path)
    assert len(devices) == 1
    device = devices[0]
    assert device["w"] == near(2e-6) and device["m"] == 4
    assert "ng" not in device
    assert area_on(device, "s") == near(2.12e-12 / 4)
    assert area_on(device, "d") == near(1.52e-12 / 4)
    assert perimeter_on(device, "s") == near(14.12e-6 / 4)
    assert perimeter_on(device, "d") == near(9.52e-6 / 4)


# GROUPS THAT STAY APART

def test_gate_length_bulk_and_nets_keep_devices_apart(tmp_path):
    _, devices, _, _, summary = merged("merge_apart.spice", tmp_path)
    found = {(device["model"], tuple(device["nodes"]), round(device["l"] * 1e9)): device
             for device in devices}
    assert len(found) == len(devices) == 6
    assert not any("ng" in device for device in devices)
    for key in (("sg13_lv_nmos", ("d", "g1", "s", "vss"), 130),
                ("sg13_lv_nmos", ("d", "g2", "s", "vss"), 130),
                ("sg13_lv_nmos", ("d", "g1", "s", "vss"), 500)):
        assert found[key]["w"] == near(2e-6) and found[key]["m"] == 2
    for key in (("sg13_lv_pmos", ("d", "g1", "s", "vdd"), 130),
                ("sg13_lv_nmos", ("d", "g1", "vss", "vss"), 130)):
        assert found[key]["w"] == near(2e-6) and "m" not in found[key]
    dummy = found[("sg13_lv_nmos", ("vss", "vss", "vss", "vss"), 130)]
    assert dummy["w"] == near(1e-6) and dummy["m"] == 2
    assert dummy["ad"] == near(0.34e-12) and dummy["as"] == near(0.62e-12)
    assert "10 devices in, 6 out" in summary


def test_fingers_of_unequal_width_stay_apart(tmp_path):
    _, devices, _, _, summary = merged("merge_widths.spice", tmp_path)
    assert len(devices) == 2
    assert sorted(device["w"] for device in devices) == near([1e-6, 2e-6])
    for device in devices:
        assert device["nodes"] == ["d", "g", "s", "vss"]
        assert "m" not in device and "ng" not in device
    assert "2 devices in, 2 out" in summary


# CAPACITORS AND KIT DEVICES

def test_kit_passives_kept_and_wiring_capacitance_preserved(tmp_path):
    _, devices, capacitors, resistors, summary = merged("merge_passives.spice", tmp_path)
    units = [device for device in devices if device["model"] == "cap_cmim"]
    assert len(units) == 3
    assert sorted(tuple(unit["nodes"]) for unit in units) == [("outn", "b0"), ("outp", "a0"), ("outp", "a0")]
    assert all(unit["w"] == near(6e-6) and unit["l"] == near(6e-6) for unit in units)
    assert len([device for device in devices if device["model"] == "rhigh"]) == 2
    assert resistors == [["Rfloat0", "bitb0", "0", "1e15"]]

    totals = dict(capacitors)
    assert len(capacitors) == len(totals) == 4
    assert totals[frozenset(("outp", "a0"))] == near(2.5e-15)
    assert totals[frozenset(("outn", "b0"))] == near(3e-18)
    assert sum(totals.values()) == near(3.878e-15)
    assert "6 devices in, 6 out" in summary
    assert "4 capacitors kept (6 read)" in summary
    assert "3.878 fF" in summary


def test_merged_netlist_loads_in_ngspice(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    output = tmp_path / "apart.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_apart.spice"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    deck = tmp_path / "load.sp"
    deck.write_text(f"""* merged fingers in the kit models
.lib {models}/models/cornerMOSlv.lib mos_tt
.include {output}
X1 d s g1 g2 vdd 0 apart
Vd d 0 0.6
Vs s 0 0
Vg1 g1 0 0.8
Vg2 g2 0 0
Vdd vdd 0 1.2
.control
pre_osdi {models}/osdi/psp103.osdi
set num_threads=1
op
print i(vd)
.endc
.end
""")
    run_result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert run_result.returncode == 0, run_result.stdout + run_result.stderr
    match = re.search(r"^i\(vd\) = (\S+)", run_result.stdout, re.MULTILINE)
    assert match, run_result.stdout
    assert float(match.group(1)) < -1e-5


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("merge_missing.spice", "no such file"),
    ("merge_garbled.spice", "line 2: cannot read the number '2.0.1u'"),
    ("merge_bad_capacitor.spice", "line 2: cannot read the number '1.5x'"),
    ("merge_unknown.spice", "line 3: unknown element 'D1'"),
    ("merge_no_subckt.spice", "line 2: an element outside .subckt"),
    ("merge_no_ends.spice", "no .ends"),
    ("merge_no_width.spice", "line 3: X1 (sg13_lv_nmos) has no w"),
    ("merge_no_length.spice", "line 2: X0 (sg13_lv_nmos) has no l"),
    ("merge_multi_finger.spice", "line 3: X0 has ng=2; only single fingers can be merged"),
    ("merge_multiplied.spice", "line 3: X0 has m=2; only single fingers can be merged"),
])
def test_unreadable_input_stops(tmp_path, case, message):
    result, output = run(CASES / case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
