"""Sweep nfet_01v8 or pfet_01v8 over VGS and L, one device in each of the kit's width bins, in one ngspice run."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .lookup import COLUMNS, DEVICES, KIT, MIN_WIDTH_UM, PROCESSES

LENGTHS_UM = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0]
# the open top bin is swept at 26.5 um, the middle of the widths drawn in it (7 to 100 um)
TOP_BIN_WIDTH_UM = 26.5
VDS = 0.9
TEMP_C = 27.0
VGS_STEP = 0.01

DECK = """gm/ID sweep of {device} at {process}
.lib {lib} {process}
.param length=0.15
.temp {temp}
vd d 0 {vds}
vg g 0 0
{devices}
.save {saves}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{runs}
quit
.endc
.end
"""

RUN = """alterparam length={length}
reset
dc vg 0 {vgs_max} {step}
wrdata {out} {vectors}
"""


PROBES = ("id", "gm", "gds", "cgg")


def width_bins(device, models_file):
    """The kit's width bins of one device, as (least, greatest) in um, from its binned model cards."""
    text = Path(models_file).read_text()
    card = re.search(rf"^M\S*\s+d g s b (\w+)\s", text[text.find(f"subckt  sky130_fd_pr__{device} "):], re.M)
    if card is None:
        raise RuntimeError(f"no model card of {device} in {models_file}")
    bins = set()
    for body in re.findall(rf"^\.model {card.group(1)}\.\d+ .*?(?=^\.model|\Z)", text, re.M | re.S):
        least = re.search(r"wmin\s*=\s*([0-9.eE+-]+)", body)
        greatest = re.search(r"wmax\s*=\s*([0-9.eE+-]+)", body)
        if least and greatest:
            bins.add((round(float(least.group(1)) * 1e6, 4), round(float(greatest.group(1)) * 1e6, 4)))
    bins = sorted(pair for pair in bins if pair[1] > MIN_WIDTH_UM)
    if not bins:
        raise RuntimeError(f"no width bins of {device} in {models_file}")
    return bins


def sweep_width(least, greatest):
    if greatest > 100:
        return TOP_BIN_WIDTH_UM
    return round(math.sqrt(max(least, MIN_WIDTH_UM) * greatest), 2)


def _device_probe(device, index, name):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{name}]"


def deck_text(device, process, lib, out_dir, bins):
    sign = -1.0 if device.startswith("pfet") else 1.0
    lines, probes = [], []
    for index, (least, greatest) in enumerate(bins):
        width = sweep_width(least, greatest)
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={width} l={{length}} nf=1 "
                     f"ad={round(width * 0.29, 4)} as={round(width * 0.29, 4)} "
                     f"pd={round(2 * (width + 0.29), 4)} ps={round(2 * (width + 0.29), 4)}")
        probes += [_device_probe(device, index, name) for name in PROBES]
    runs = []
    for index, length in enumerate(LENGTHS_UM):
        runs.append(RUN.format(length=length, vgs_max=sign * 1.8, step=sign * VGS_STEP,
                               out=os.path.join(out_dir, f"l{index}.txt"),
                               vectors=" ".join(probes)))
    return DECK.format(device=device, process=process, lib=lib, temp=TEMP_C,
                       vds=sign * VDS, devices="\n".join(lines),
                       saves=" ".join(probes), runs="".join(runs))


def _read_run(path, count):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 1 + len(PROBES) * count:
        raise RuntimeError(f"{path}: {rows.shape[1]} columns, expected {1 + len(PROBES) * count}")
    vgs = np.abs(rows[:, 0])
    for index in range(count):
        first = 1 + len(PROBES) * index
        yield (vgs,) + tuple(np.abs(rows[:, first + offset]) for offset in range(len(PROBES)))


def sweep(device, process, out_path, pdk_root=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; expected one of {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}; expected one of {', '.join(PROCESSES)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk_root) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise FileNotFoundError(f"no model library at {lib}")
    bins = width_bins(device, lib.parent / "continuous" / "models_fet.spice")

    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        deck = Path(work) / "sweep.sp"
        deck.write_text(deck_text(device, process, lib, work, bins))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed on {device} {process}:\n{log[-3000:]}")

        rows = []
        for index, length in enumerate(LENGTHS_UM):
            runs = _read_run(Path(work) / f"l{index}.txt", len(bins))
            for (least, greatest), (vgs, ident, gm, gds, cgg) in zip(bins, runs):
                keep = ident > 1e-13
                vgs, ident, gm, gds, cgg = vgs[keep], ident[keep], gm[keep], gds[keep], cgg[keep]
                if len(vgs) < 20:
                    raise RuntimeError(f"sweep of {device} {process} at W={least}..{greatest} L={length} "
                                       "has too few points")
                width = sweep_width(least, greatest)
                gm_id = gm / ident
                id_w = ident / width
                ft = gm / (2 * np.pi * cgg)
                gm_ro = gm / gds
                rows.append(np.column_stack([np.full(len(vgs), max(least, MIN_WIDTH_UM)), np.full(len(vgs), greatest),
                                             np.full(len(vgs), length), vgs, gm_id, id_w, ft, gm_ro]))

    table = np.vstack(rows)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"# kit={KIT} device={device} process={process} temp={TEMP_C} vds={VDS} one width a bin\n"
              + ",".join(COLUMNS))
    np.savetxt(out_path, table, delimiter=",", header=header, comments="", fmt="%.6g")
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("process", choices=PROCESSES)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        sweep(args.device, args.process, args.out)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"gmid sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
