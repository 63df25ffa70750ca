from pathlib import Path

import pytest

from benches.logic import reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_controller_has_no_unknown_output(tmp_path):
    figures = reset.run(tmp_path, [ROOT / "rtl" / "kosvel_ctrl.sv"])
    assert figures == {"unknown_outputs": 0, "samples": 500, "samples_en_low": 130, "samples_test_en": 51}


def test_output_unknown_until_en_is_counted(tmp_path):
    # fail is set at the first rising edge after en, the 25th edge after reset release
    figures = reset.run(tmp_path, [CASES / "reset_fail_late.sv"])
    assert figures["unknown_outputs"] == 24


def test_registered_forced_code_is_counted(tmp_path):
    # tail is unknown from the first test_en until the next rising edge, one sample here
    figures = reset.run(tmp_path, [CASES / "reset_forced_registered.sv"])
    assert figures["unknown_outputs"] == 1
    assert "test_en 1" in (tmp_path / "tb_reset.log").read_text().splitlines()[0]


def test_floating_output_counts_every_sample(tmp_path):
    figures = reset.run(tmp_path, [CASES / "reset_tail_floating.sv"])
    assert figures["unknown_outputs"] == figures["samples"] > 0


@pytest.mark.parametrize("source", ["reset_garbled.sv", "reset_missing.sv"])
def test_bad_source_fails(tmp_path, monkeypatch, source):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main([str(CASES / source)]) == 1


def test_summary_is_read():
    log = "unknown output at 1\nreset samples 12 en_low 4 test_en 3 unknown 1\n"
    assert reset.read_summary(log) == {"unknown_outputs": 1, "samples": 12, "samples_en_low": 4,
                                       "samples_test_en": 3}


@pytest.mark.parametrize("log", [
    "",
    "reset samples 12 en_low 4 test_en 3 unknown\n",
    "reset samples 12 en_low 4 unknown 1\n",
    "reset samples 12 en_low 4 test_en 3 unknown 1\nreset samples 12 en_low 4 test_en 3 unknown 0\n",
    "reset samples 0 en_low 0 test_en 0 unknown 0\n",
    "reset samples 12 en_low 0 test_en 3 unknown 0\n",
    "reset samples 12 en_low 4 test_en 0 unknown 0\n",
    "reset samples 12 en_low 4 test_en 3 unknown 13\n",
    "reset samples 12 en_low 4 test_en 13 unknown 0\n",
])
def test_garbled_summary_fails(log):
    with pytest.raises(reset.ResetError):
        reset.read_summary(log)
