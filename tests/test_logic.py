import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def design_copy(folder, patch=None):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "cal_fsm.sv", folder / "rtl" / "cal_fsm.sv")
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return folder / "rtl" / "cal_fsm.sv"


def test_reset_leaves_no_output_unknown(tmp_path):
    rtl = design_copy(tmp_path / "clean")
    assert logic.reset_test(rtl, tmp_path) == 0


def test_reset_counts_an_output_that_reset_does_not_set(tmp_path):
    rtl = design_copy(tmp_path / "patched", CASES / "cal_fsm_reset_unset.patch")
    assert "cal_search    <= 1'b0;" not in rtl.read_text()
    assert logic.reset_test(rtl, tmp_path) == 1


def test_summary_count_reads_its_line():
    text = "FAIL boundary 3: code 4, expected 3\ncalibrations = 15816\nfailures = 12\n"
    assert logic.summary_count(text, "failures", "bench") == 12
    assert logic.summary_count(text, "calibrations", "bench") == 15816


def test_summary_count_without_its_line_fails():
    with pytest.raises(LogicError, match="no line"):
        logic.summary_count("calibrations = 3\n- Verilator: $finish\n", "failures", "bench")
    with pytest.raises(LogicError, match="no line"):
        logic.summary_count("", "unknown_outputs", "reset test")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures: 3", "failures = -1", "failures = 2.5"])
def test_summary_count_of_a_garbled_line_fails(line):
    with pytest.raises(LogicError, match="unreadable"):
        logic.summary_count(f"calibrations = 10\n{line}\n", "failures", "bench")


def test_summary_count_of_two_lines_fails():
    with pytest.raises(LogicError, match="2 lines"):
        logic.summary_count("failures = 0\nfailures = 4\n", "failures", "bench")


def fake_tools(folder, vvp_script):
    folder.mkdir()
    (folder / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (folder / "vvp").write_text("#!/bin/sh\n" + vvp_script)
    for tool in folder.iterdir():
        tool.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("script, message", [
    ("exit 0\n", "no line"),
    ("echo 'unknown_outputs = many'\n", "unreadable"),
    ("echo 'unknown_outputs = 0'\nexit 3\n", "exited with 3"),
])
def test_reset_part_without_a_clean_summary_prints_no_figure(tmp_path, monkeypatch, capsys, script, message):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", script))
    assert logic.main(["reset", "--folder", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert message in captured.err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--folder", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "verilator is not installed" in captured.err


def test_missing_design_file_fails(tmp_path, capsys):
    assert logic.main(["--rtl", str(tmp_path / "none.sv"), "--folder", str(tmp_path / "run")]) == 1
    assert "no design file" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["reset"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
