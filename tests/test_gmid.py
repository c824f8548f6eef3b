import math

import numpy as np
import pytest

from gmid.lookup import COLUMNS, Table, TableError, load

# synthetic EKV device: IC = ln(1 + exp(x))^2 with x = (VGS - VT) / (2 n UT)
N_SLOPE = 1.3
UT = 0.02585
VT = 0.45
ISPEC_SQUARE = 0.05e-6
COX_F_PER_UM2 = 8e-15
LENGTHS = (0.5, 1.0, 2.0)


def ekv(vgs, length):
    x = (vgs - VT) / (2 * N_SLOPE * UT)
    q = np.log1p(np.exp(x))
    sigmoid = 1 / (1 + np.exp(-x))
    gm_id = sigmoid / (N_SLOPE * UT * q)
    id_w = ISPEC_SQUARE * q ** 2 / length
    ft = gm_id * id_w / (2 * math.pi * COX_F_PER_UM2 * length)
    gm_ro = 20 * length * np.ones_like(vgs)
    return gm_id, id_w, ft, gm_ro


def synthetic_rows():
    rows = []
    vgs = np.arange(0.0, 1.8001, 0.005)
    for length in LENGTHS:
        gm_id, id_w, ft, gm_ro = ekv(vgs, length)
        rows.append(np.column_stack([np.full(len(vgs), length), vgs, gm_id, id_w, ft, gm_ro]))
    return np.vstack(rows)


def expected_width(gm_id, id_a, length):
    low, high = -40.0, 60.0
    for _ in range(200):
        middle = (low + high) / 2
        x = middle
        value = (1 / (1 + math.exp(-x))) / (N_SLOPE * UT * math.log1p(math.exp(x)))
        if value > gm_id:
            low = middle
        else:
            high = middle
    q = math.log1p(math.exp(low))
    return id_a / (ISPEC_SQUARE * q * q / length), VT + 2 * N_SLOPE * UT * low


@pytest.fixture
def table():
    return Table("nfet_01v8", "tt", synthetic_rows(), source="synthetic")


@pytest.fixture
def table_dir(tmp_path):
    header = "# synthetic\n" + ",".join(COLUMNS)
    np.savetxt(tmp_path / "nfet_01v8_tt.csv", synthetic_rows(), delimiter=",", header=header, comments="")
    return tmp_path


@pytest.mark.parametrize("gm_id", [5.0, 12.0, 20.0, 26.0])
@pytest.mark.parametrize("length", LENGTHS)
def test_width_and_vgs_match_the_analytic_device(table, gm_id, length):
    point = table.size(gm_id, 20e-6, l_um=length)
    width, vgs = expected_width(gm_id, 20e-6, length)
    assert point.w_um == pytest.approx(width, rel=0.01, abs=0.01)
    assert point.vgs == pytest.approx(vgs, abs=2e-3)
    assert point.gm == pytest.approx(gm_id * 20e-6, rel=1e-9)


def test_width_scales_with_length_and_current(table):
    short = table.size(15.0, 1e-6, l_um=0.5)
    long = table.size(15.0, 1e-6, l_um=1.0)
    double = table.size(15.0, 2e-6, l_um=0.5)
    assert long.w_um / short.w_um == pytest.approx(2.0, rel=0.01)
    assert double.w_um / short.w_um == pytest.approx(2.0, rel=0.01)


def test_higher_gm_id_gives_wider_device_and_lower_ft(table):
    weak = table.size(24.0, 1e-6, l_um=1.0)
    strong = table.size(8.0, 1e-6, l_um=1.0)
    assert weak.w_um > 4 * strong.w_um
    assert weak.ft_hz < strong.ft_hz
    assert weak.vgs < strong.vgs


def test_minimum_gain_picks_the_shortest_length(table):
    assert table.size(15.0, 1e-6, min_gm_ro=15).l_um == 1.0
    assert table.size(15.0, 1e-6, min_gm_ro=30).l_um == 2.0
    with pytest.raises(TableError, match="gm\\*ro"):
        table.size(15.0, 1e-6, min_gm_ro=100)


def test_weak_inversion_limit(table):
    limit = 1 / (N_SLOPE * UT)
    low, high = table.limits(1.0)
    assert high == pytest.approx(limit, rel=0.02)
    with pytest.raises(TableError, match="weak-inversion limit"):
        table.size(limit * 1.05, 1e-6, l_um=1.0)


def test_untabulated_length_fails(table):
    with pytest.raises(TableError, match="not tabulated"):
        table.size(15.0, 1e-6, l_um=0.7)


def test_load_reads_a_written_table(table_dir):
    point = load("nfet_01v8", "tt", table_dir=table_dir).size(12.0, 2e-6, l_um=1.0)
    width, _ = expected_width(12.0, 2e-6, 1.0)
    assert point.w_um == pytest.approx(width, rel=0.01)


def test_unknown_device(table_dir):
    with pytest.raises(TableError, match="unknown device"):
        load("nfet_bogus", "tt", table_dir=table_dir)


def test_unknown_kit(table_dir):
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        load("nfet_01v8", "tt", kit="nokit", table_dir=table_dir)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        load("pfet_01v8", "tt", table_dir=tmp_path)


def test_garbled_table(table_dir):
    path = table_dir / "nfet_01v8_tt.csv"
    lines = path.read_text().splitlines()
    lines[5] = "0.5,0.02,abc,1e-9,1,1"
    path.write_text("\n".join(lines))
    with pytest.raises(TableError, match="unreadable"):
        load("nfet_01v8", "tt", table_dir=table_dir)


def test_table_without_header(table_dir):
    path = table_dir / "nfet_01v8_tt.csv"
    path.write_text("\n".join(path.read_text().splitlines()[2:]))
    with pytest.raises(TableError, match="header"):
        load("nfet_01v8", "tt", table_dir=table_dir)


def test_swapped_columns_are_caught(table_dir):
    path = table_dir / "nfet_01v8_tt.csv"
    lines = path.read_text().splitlines()
    lines[1] = "vgs,l_um,gm_id,id_w,ft,gm_ro"
    path.write_text("\n".join(lines))
    with pytest.raises(TableError, match="header"):
        load("nfet_01v8", "tt", table_dir=table_dir)
