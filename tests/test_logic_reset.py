from pathlib import Path

import pytest

from benches.logic import reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_controller_has_no_unknown_output(tmp_path):
    figures = reset.run(tmp_path, [ROOT / "rtl" / "kosvel_ctrl.sv"])
    assert figures == {"unknown_outputs": 0, "samples": 304, "samples_en_low": 85}


def test_output_unknown_until_en_is_counted(tmp_path):
    # fail is set at the first rising edge after en, the 25th edge after reset release
    figures = reset.run(tmp_path, [CASES / "reset_fail_late.sv"])
    assert figures["unknown_outputs"] == 24


def test_floating_output_counts_every_sample(tmp_path):
    figures = reset.run(tmp_path, [CASES / "reset_tail_floating.sv"])
    assert figures["unknown_outputs"] == figures["samples"] > 0


@pytest.mark.parametrize("source", ["reset_garbled.sv", "reset_missing.sv"])
def test_bad_source_fails(tmp_path, monkeypatch, source):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main([str(CASES / source)]) == 1


def test_summary_is_read():
    log = "unknown output at 1\nreset samples 12 en_low 4 unknown 1\n"
    assert reset.read_summary(log) == {"unknown_outputs": 1, "samples": 12, "samples_en_low": 4}


@pytest.mark.parametrize("log", [
    "",
    "reset samples 12 en_low 4 unknown\n",
    "reset samples 12 en_low 4 unknown 1\nreset samples 12 en_low 4 unknown 0\n",
    "reset samples 0 en_low 0 unknown 0\n",
    "reset samples 12 en_low 0 unknown 0\n",
    "reset samples 12 en_low 4 unknown 13\n",
])
def test_garbled_summary_fails(log):
    with pytest.raises(reset.ResetError):
        reset.read_summary(log)
