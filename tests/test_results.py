import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_table(root, name, body):
    folder = root / name / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(HEADER + body)


def test_rows_get_their_name_and_netlist(tmp_path):
    write_table(tmp_path, "kelsense",
                "| Gain from 20 Hz to 5 kHz | at least 45, at most 47 | 45.9 | dB | ss_1v70_0c | 45.9 | 46.1 | met |\n"
                "| Phase margin of every feedback amplifier in normal operation | at least 45 | 88 | deg "
                "| ff_1v90_70c | 88 | 93 | met |\n")
    lines = results.table("signoff/kelsense.toml", tmp_path)
    assert lines[0].startswith("| Gain from 20 Hz to 5 kHz (gain) |")
    assert "| LNA extracted, other blocks schematic | met |" in lines[0]
    assert "| schematic | met |" in lines[1]


def test_an_unknown_row_fails(tmp_path):
    write_table(tmp_path, "kelsense", "| Something else | at least 1 | 2 | V | tt | 2 | 2 | met |\n")
    with pytest.raises(results.ResultsError, match="no row"):
        results.table("signoff/kelsense.toml", tmp_path)


def test_a_garbled_line_fails(tmp_path):
    write_table(tmp_path, "kelsense", "| Gain from 20 Hz to 5 kHz | 45.9 | met |\n")
    with pytest.raises(results.ResultsError, match="cells"):
        results.table("signoff/kelsense.toml", tmp_path)


def test_a_missing_report_fails(tmp_path, capsys):
    assert results.main(["results.py", str(tmp_path)]) == 1
    assert "no report table" in capsys.readouterr().err


def test_a_row_without_a_figure_names_no_netlist(tmp_path):
    write_table(tmp_path, "kelsense", "| Model integrated noise against the transistors | at most 15 |  | % |  |  |  | not measured |\n")
    assert results.table("signoff/kelsense.toml", tmp_path)[0].endswith("|  | not measured |")


def write_values(root, name, body):
    folder = root / name / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + body)


def test_corner_table_spreads_each_corner_in_either_order(tmp_path):
    for order in ("12.5,3.25", "3.25,12.5"):
        first, second = order.split(",")
        write_values(tmp_path / order, "kelsense",
                     f"offset,tt_1v80_27c sample 1,{first},mV,schematic\n"
                     f"offset,tt_1v80_27c sample 2,{second},mV,schematic\n"
                     "offset,ff_1v90_70c sample 1,-7,mV,schematic\n"
                     "logic_bench,tt_1v80_27c,0.0,,configured\n")
        lines = results.corner_table("signoff/kelsense.toml", tmp_path / order)
        offset = next(line for line in lines if line.startswith("| Output offset from mid-scale after calibration, worst"))
        assert "| at most 20 | 3.25 to 12.5 |  | -7 | LNA extracted, other blocks schematic |" in offset
        logic = next(line for line in lines if "self-checking bench failures" in line)
        assert logic.endswith("| at most 0 | 0 |  |  | RTL (Verilator and Icarus) |")
        gain = next(line for line in lines if line.startswith("| Gain from 20 Hz to 5 kHz (dB) |"))
        assert gain.endswith("| 45 to 47 |  |  |  | not measured |")


def test_corner_table_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no report values"):
        results.corner_table("signoff/kelsense.toml", tmp_path)
    write_values(tmp_path, "kelsense", "offset,tt_1v80_27c sample 1,lots,mV,schematic\n")
    with pytest.raises(results.ResultsError, match="unreadable value"):
        results.corner_table("signoff/kelsense.toml", tmp_path)
    write_values(tmp_path, "kelsense", "offset,hot_9v99_99c,1.0,mV,schematic\n")
    with pytest.raises(results.ResultsError, match="unknown corner"):
        results.corner_table("signoff/kelsense.toml", tmp_path)
