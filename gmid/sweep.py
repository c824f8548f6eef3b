"""Sweep nfet_01v8 or pfet_01v8 over VGS and L in one ngspice run and write its table."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .lookup import COLUMNS, DEVICES, KIT, PROCESSES

LENGTHS_UM = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
WIDTH_UM = 5.0
VDS = 0.9
TEMP_C = 27.0
VGS_STEP = 0.01

DECK = """gm/ID sweep of {device} at {process}
.lib {lib} {process}
.param length=0.15
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{device} w={width} l={{length}} nf=1 ad={diff_area} as={diff_area} pd={diff_perim} ps={diff_perim}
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


def _device_probe(device, name):
    return f"@m.xm.msky130_fd_pr__{device}[{name}]"


def deck_text(device, process, lib, out_dir):
    sign = -1.0 if device.startswith("pfet") else 1.0
    probes = [_device_probe(device, name) for name in ("id", "gm", "gds", "cgg")]
    runs = []
    for index, length in enumerate(LENGTHS_UM):
        runs.append(RUN.format(length=length, vgs_max=sign * 1.8, step=sign * VGS_STEP,
                               out=os.path.join(out_dir, f"l{index}.txt"),
                               vectors=" ".join(probes)))
    return DECK.format(device=device, process=process, lib=lib, temp=TEMP_C,
                       vds=sign * VDS, width=WIDTH_UM,
                       diff_area=round(WIDTH_UM * 0.29, 4), diff_perim=round(2 * (WIDTH_UM + 0.29), 4),
                       saves=" ".join(probes), runs="".join(runs))


def _read_run(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    vgs = np.abs(rows[:, 0])
    ident, gm, gds, cgg = (np.abs(rows[:, column]) for column in (1, 2, 3, 4))
    return vgs, ident, gm, gds, cgg


def sweep(device, process, out_path, pdk_root=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; expected one of {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}; expected one of {', '.join(PROCESSES)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk_root) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise FileNotFoundError(f"no model library at {lib}")

    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        deck = Path(work) / "sweep.sp"
        deck.write_text(deck_text(device, process, lib, work))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed on {device} {process}:\n{log[-3000:]}")

        rows = []
        for index, length in enumerate(LENGTHS_UM):
            vgs, ident, gm, gds, cgg = _read_run(Path(work) / f"l{index}.txt")
            keep = ident > 1e-13
            vgs, ident, gm, gds, cgg = vgs[keep], ident[keep], gm[keep], gds[keep], cgg[keep]
            if len(vgs) < 20:
                raise RuntimeError(f"sweep of {device} {process} at L={length} has too few points")
            gm_id = gm / ident
            id_w = ident / WIDTH_UM
            ft = gm / (2 * np.pi * cgg)
            gm_ro = gm / gds
            rows.append(np.column_stack([np.full(len(vgs), length), vgs, gm_id, id_w, ft, gm_ro]))

    table = np.vstack(rows)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"# kit={KIT} device={device} process={process} temp={TEMP_C} vds={VDS} w_um={WIDTH_UM}\n"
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
