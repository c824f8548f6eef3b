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
from records import values_by_seed  # noqa: E402

CORNER = "tt_1v80_27c"
OUT = ROOT / "doc" / "plots"


def run_folder(bench):
    return ROOT / "build" / "signoff" / f"kelsense.sim.{bench}" / "spec" / bench / CORNER


def spectrum_plot(bench, file, vector, scale, ylabel, title, out, log_y):
    names, data = read_table(run_folder(bench) / file)
    frequency = column(names, data, names[0])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(frequency, column(names, data, vector) * scale)
    axes.set_xscale("log")
    if log_y:
        axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes, out


def save(figure, out):
    figure.tight_layout()
    figure.savefig(OUT / out, dpi=110)


def gain():
    figure, axes, out = spectrum_plot("ac", "gain_curve.txt", "gain", 1, "gain (dB)",
                                      "gain, LNA extracted, tt_1v80_27c (ac bench)", "gain.png", False)
    axes.axvspan(20, 5e3, color="0.92")
    axes.set_ylim(30, 50)
    save(figure, out)


def psrr():
    figure, axes, out = spectrum_plot("psrr", "psrr_curve.txt", "psrr_db", 1, "supply rejection (dB)",
                                      "input-referred supply rejection, LNA extracted, tt_1v80_27c (psrr bench)",
                                      "psrr.png", False)
    axes.axhline(66, color="0.5", linewidth=0.6, linestyle="--")
    save(figure, out)


def noise():
    figure, _, out = spectrum_plot("noise", "noise_spectrum.txt", "inoise_spectrum", 1e9, "input noise (nV/rtHz)",
                                   "input-referred noise, LNA extracted, tt_1v80_27c (noise bench)", "noise.png", True)
    save(figure, out)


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
    axes.set_title("calibration, LNA extracted, tt_1v80_27c (calibration bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, "calibration.png")


def model_draws(corner):
    path = ROOT / "build" / "yield" / corner / "spec" / "model" / corner / "draws.csv"
    if not path.is_file():
        raise SystemExit(f"plots.py: no model draws {path}; run make yield first")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    return {name: [float(row[index]) for row in rows] for index, name in enumerate(names) if name != "release_case"}


def offset_histograms():
    record = ROOT / "doc" / "records" / "mismatch.txt"
    before = values_by_seed(record, "untrimmed_mv", "calibration")
    after = values_by_seed(record, "offset_mv", "calibration")
    corners = ["tt_1v80_27c", "ss_1v70_0c", "ff_1v90_70c"]
    figure, axes = plt.subplots(2, 3, figsize=(9, 4.6), sharex="row", sharey="row")
    for column_index, corner in enumerate(corners):
        draws = model_draws(corner)
        panels = [(before[corner], draws["untrimmed_mv"], "before trim (mV)", (-40, 40)),
                  (after[corner], [abs(value) for value in draws["trimmed_mv"]], "after trim, magnitude (mV)", (0, 30))]
        for row_index, (seeds, model, label, limits) in enumerate(panels):
            axis = axes[row_index][column_index]
            bins = [limits[0] + (limits[1] - limits[0]) * step / 30 for step in range(31)]
            axis.hist(model, bins=bins, density=True, color="0.8", label=f"model, {len(model)} draws")
            axis.hist(seeds, bins=bins, density=True, histtype="step", color="C0", linewidth=1.2,
                      label=f"transistors, {len(seeds)} seeds")
            if row_index == 1:
                axis.axvline(20, color="C3", linewidth=0.8, linestyle="--")
            axis.set_xlabel(label, fontsize=8)
            axis.tick_params(labelsize=7)
            if row_index == 0:
                axis.set_title(corner, fontsize=9)
    axes[0][0].legend(fontsize=6)
    figure.suptitle("output offset, LNA extracted: make mismatch (transistors) and make yield (model)", fontsize=9)
    save(figure, "offset_histograms.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    gain()
    psrr()
    noise()
    calibration()
    offset_histograms()
