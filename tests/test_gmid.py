import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gmid.lookup import COLUMNS, BinnedTable, Table, TableError, load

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


def synthetic_rows(scale=1.0):
    rows = []
    vgs = np.arange(0.0, 1.8001, 0.005)
    for length in LENGTHS:
        gm_id, id_w, ft, gm_ro = ekv(vgs, length)
        rows.append(np.column_stack([np.full(len(vgs), length), vgs, gm_id, scale * id_w, ft, gm_ro]))
    return np.vstack(rows)


def binned_rows(bins):
    """Rows of a table file: (least, greatest, scale of ID/W) for each bin."""
    rows = []
    for least, greatest, scale in bins:
        curves = synthetic_rows(scale)
        rows.append(np.column_stack([np.full(len(curves), least), np.full(len(curves), greatest), curves]))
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
    np.savetxt(tmp_path / "nfet_01v8_tt.csv", binned_rows([(0.42, 1000.0, 1.0)]), delimiter=",",
               header=header, comments="")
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
    lines[5] = "0.42,1000,0.5,0.02,abc,1e-9,1,1"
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
    lines[1] = "w_min_um,w_max_um,vgs,l_um,gm_id,id_w,ft,gm_ro"
    path.write_text("\n".join(lines))
    with pytest.raises(TableError, match="header"):
        load("nfet_01v8", "tt", table_dir=table_dir)


# width bins: a narrow bin that carries 0.7 of the current density of a wide one
NARROW_WIDE = [(0.42, 7.0, 0.7), (7.0, 1000.0, 1.0)]


@pytest.mark.parametrize("order", [NARROW_WIDE, NARROW_WIDE[::-1]])
def test_size_comes_from_the_bin_that_holds_it(order):
    table = BinnedTable("pfet_01v8", "tt", binned_rows(order), source="synthetic")
    wide = table.size(15.0, 20e-6, l_um=1.0)
    narrow = table.size(15.0, 0.2e-6, l_um=1.0)
    wide_width, _ = expected_width(15.0, 20e-6, 1.0)
    narrow_width, _ = expected_width(15.0, 0.2e-6, 1.0)
    assert wide.w_um >= 7.0 and wide.w_um == pytest.approx(wide_width, rel=0.01)
    assert narrow.w_um < 7.0 and narrow.w_um == pytest.approx(narrow_width / 0.7, rel=0.01)


def test_no_bin_holding_its_own_answer_fails():
    # 7.6 um in the narrow bin's density and 5.3 um in the wide one's: neither bin holds its answer
    width, _ = expected_width(15.0, 1e-6, 1.0)
    table = BinnedTable("pfet_01v8", "tt", binned_rows(NARROW_WIDE), source="synthetic")
    current = 1e-6 * 6.3 / width
    with pytest.raises(TableError, match="no width bin"):
        table.size(15.0, current, l_um=1.0)


def test_overlapping_bins_fail():
    with pytest.raises(TableError, match="overlap"):
        BinnedTable("pfet_01v8", "tt", binned_rows([(0.42, 8.0, 1.0), (7.0, 1000.0, 1.0)]), source="synthetic")


KIT_DECK = """gm/ID tool against the kit
.lib {lib} tt
.temp 27
vd d 0 {vds}
vg g 0 {vgs}
xm d g 0 0 sky130_fd_pr__{device} w={w} l={l} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
op
let current = abs(i(vd))
print current
.endc
.end
"""


def kit_current(tmp_path, device, point):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    sign = -1 if device.startswith("pfet") else 1
    deck = tmp_path / f"{device}.sp"
    deck.write_text(KIT_DECK.format(lib=lib, device=device, vds=sign * 0.9, vgs=sign * point.vgs, w=point.w_um,
                                    l=point.l_um, area=round(point.w_um * 0.29, 3),
                                    perimeter=round(2 * (point.w_um + 0.29), 3)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"^current\s*=\s*([0-9.eE+-]+)", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found.group(1))


# the input pair's size and a bias unit's, in two bins other than the one at 5 um;
# a table swept at 5 um alone was 27 % off on the first
@pytest.mark.parametrize("device, gm_id, current, length", [
    ("pfet_01v8", 19.0, 2.8e-6, 1.0),
    ("nfet_01v8", 20.0, 90e-9, 8.0),
])
def test_tool_against_the_kit(tmp_path, device, gm_id, current, length):
    point = load(device, "tt").size(gm_id, current, l_um=length)
    assert not 3.0 <= point.w_um < 7.0
    assert kit_current(tmp_path, device, point) == pytest.approx(current, rel=0.08)
