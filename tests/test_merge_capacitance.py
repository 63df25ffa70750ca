import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"
CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FREQUENCY = 100e6

# The kit divides its fringe term by ng, so this form reads low with pre_layout=0.
NG_FORM = """* one side of the pair as a single 28-finger device
.subckt pair_side outp gp src vss
X0 src gp outp vss sg13_lv_nmos w=112u l=0.13u ng=28 pre_layout=0
.ends pair_side
"""


def gate_capacitance(netlist, tmp_path):
    deck = tmp_path / f"{netlist.stem}_gate.sp"
    deck.write_text(f"""* gate capacitance of one side of the pair
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.include {netlist}
X1 outp gp 0 0 pair_side
Vd outp 0 1.2
Vg gp 0 dc 0.6 ac 1
.control
pre_osdi {MODELS}/osdi/psp103.osdi
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let capacitance = -imag(i(vg)) / (2 * pi * real(frequency))
print capacitance
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"^capacitance = ([-+0-9.e]+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout + result.stderr
    capacitance = float(values[0])
    assert capacitance > 0, result.stdout
    return capacitance


def test_merged_pair_side_keeps_gate_capacitance(tmp_path):
    fingers = CASES / "merge_pair_side.spice"
    merged = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(fingers), str(merged)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "28 devices in, 1 out" in result.stderr
    ng_form = tmp_path / "ng_form.spice"
    ng_form.write_text(NG_FORM)

    by_finger = gate_capacitance(fingers, tmp_path)
    by_merge = gate_capacitance(merged, tmp_path)
    by_ng = gate_capacitance(ng_form, tmp_path)
    report = (f"28 fingers {by_finger * 1e15:.2f} fF, merged {by_merge * 1e15:.2f} fF, "
              f"ng=28 {by_ng * 1e15:.2f} fF")
    assert by_merge == pytest.approx(by_finger, rel=0.01, abs=0), report
    assert by_ng <= 0.8 * by_finger, report
