#!/usr/bin/env python3
"""Draw the datasheet's curves from the runs that make plots leaves in build/signoff."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import column, read_table  # noqa: E402

CORNER = "tt_1v80_27c"
OUT = ROOT / "doc" / "plots"


def run_folder(bench):
    return ROOT / "build" / "signoff" / f"kelsense.sim.{bench}" / "spec" / bench / CORNER


def gain():
    names, data = read_table(run_folder("ac") / "gain_curve.txt")
    frequency = column(names, data, names[0])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(frequency, column(names, data, "gain"))
    axes.axvspan(20, 5e3, color="0.92")
    axes.set_ylim(30, 50)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("gain, schematic, tt_1v80_27c (ac bench)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "gain.png", dpi=110)


def noise():
    names, data = read_table(run_folder("noise") / "noise_spectrum.txt")
    frequency = column(names, data, names[0])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.loglog(frequency, column(names, data, names[1]) * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("input-referred noise, schematic, tt_1v80_27c (noise bench)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=110)


def calibration():
    names, data = read_table(run_folder("calibration") / "calibration_wave.txt")
    time = column(names, data, names[0]) * 1e6
    error = (column(names, data, "v(vout)") - column(names, data, "v(vmid)")) * 1e3
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(time, error, linewidth=0.6)
    axes.set_xlim(35, 165)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout - vmid (mV)")
    axes.set_title("calibration, schematic, tt_1v80_27c (calibration bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "calibration.png", dpi=110)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    gain()
    noise()
    calibration()
