import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from records import RecordError, record, summary, values_by_seed, worst_seed  # noqa: E402


def write_runs(root, corner, figures_by_seed, log="run.log"):
    for seed, figures in figures_by_seed.items():
        folder = root / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        text = "Note: a line that is not a figure\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())
        (folder / log).write_text(text)


def test_mean_sigma_and_worst_of_a_known_set():
    mean, sigma, worst, seed = summary({1: 2.0, 2: 4.0, 3: 6.0}, "max")
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(2.0)
    assert (worst, seed) == (6.0, 3)


@pytest.mark.parametrize("values", [{1: -9.0, 2: 5.0, 3: 8.0}, {1: 8.0, 2: 5.0, 3: -9.0}])
def test_worst_distance_in_both_orders(values):
    seed = worst_seed(values, "from=0")
    assert values[seed] == -9.0


@pytest.mark.parametrize("values", [{1: 61.0, 2: 75.0}, {1: 75.0, 2: 61.0}])
def test_worst_minimum_in_both_orders(values):
    assert values[worst_seed(values, "min")] == 61.0
    assert values[worst_seed(values, "max")] == 75.0


def test_worst_code_is_the_farthest_from_mid_code():
    assert worst_seed({1: 16.0, 2: 12.0, 3: 19.0}, "from=16") == 2


def test_record_reads_run_and_post_logs(tmp_path):
    for seed, code, offset in ((1, 15, 3.0), (2, 18, 5.0)):
        folder = tmp_path / f"tt_1v80_27c_sample_{seed}"
        folder.mkdir()
        (folder / "run.log").write_text(f"Note: no figure here\ncode = {code}\n")
        (folder / "post.log").write_text(f"offset_mv = {offset}\n")
    lines = record(tmp_path, ["code:from=16", "offset_mv:max"])
    assert lines[0].startswith("tt_1v80_27c code: seeds 2, mean 16.5") and lines[0].endswith("worst 18 at seed 2")
    assert lines[1] == "tt_1v80_27c code by seed: 15 18"
    assert "sigma 1.414" in lines[2] and lines[2].endswith("worst 5 at seed 2")
    assert lines[3] == "tt_1v80_27c offset_mv by seed: 3 5"


def test_a_run_without_the_figure_fails(tmp_path):
    write_runs(tmp_path, "ss_1v70_0c", {1: {"code": 15}, 2: {"other": 1}})
    with pytest.raises(RecordError, match="no code"):
        record(tmp_path, ["code"])


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, "ss_1v70_0c", {1: {"code": "1.2.3"}, 2: {"code": 4}})
    with pytest.raises(RecordError, match="unreadable"):
        record(tmp_path, ["code"])


def test_missing_folder_and_no_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no run folder"):
        record(tmp_path / "absent", ["code"])
    with pytest.raises(RecordError, match="no mismatch runs"):
        record(tmp_path, ["code"])


def test_unknown_mode_fails():
    with pytest.raises(RecordError, match="mode"):
        worst_seed({1: 1.0}, "median")


def test_one_seed_has_no_sigma():
    with pytest.raises(RecordError, match="two seeds"):
        summary({1: 1.0}, "max")
    assert math.isfinite(summary({1: 1.0, 2: 1.0}, "max")[1])


def test_values_by_seed_read_back_in_seed_order(tmp_path):
    write_runs(tmp_path / "runs", "ff_1v90_70c", {2: {"offset_mv": -4.5}, 10: {"offset_mv": 7.25}, 1: {"offset_mv": 3.0}})
    path = tmp_path / "record.txt"
    path.write_text("$ a command\n" + "\n".join(record(tmp_path / "runs", ["offset_mv:from=0"])) + "\n")
    assert values_by_seed(path, "offset_mv") == {"ff_1v90_70c": [3.0, -4.5, 7.25]}


def test_values_by_seed_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        values_by_seed(tmp_path / "none.txt", "offset_mv")
    path = tmp_path / "record.txt"
    path.write_text("tt_1v80_27c offset_mv by seed: 1.0 x2\n")
    with pytest.raises(RecordError, match="unreadable"):
        values_by_seed(path, "offset_mv")
    path.write_text("tt_1v80_27c code by seed: 16 17\n")
    with pytest.raises(RecordError, match="no values of offset_mv"):
        values_by_seed(path, "offset_mv")


def test_values_by_seed_of_one_bench_when_two_print_the_name(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("$ signoff sim signoff/kelsense.toml calibration --corner tt_1v80_27c --samples 2\n"
                    "tt_1v80_27c offset_mv by seed: 12.5 3.25\n"
                    "$ signoff sim benches/records.toml comparator_offset --corner tt_1v80_27c --samples 2\n"
                    "tt_1v80_27c offset_mv by seed: 0.5 -1\n")
    assert values_by_seed(path, "offset_mv", "calibration") == {"tt_1v80_27c": [12.5, 3.25]}
    assert values_by_seed(path, "offset_mv", "comparator_offset") == {"tt_1v80_27c": [0.5, -1.0]}
    with pytest.raises(RecordError, match="recorded twice"):
        values_by_seed(path, "offset_mv")
