#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py             Datasheet plots from a signoff run
# ----------------------------------------------------------------------------
"""Draws doc/plots/*.png from the tables that the benches leave in a run folder.

usage: plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is build/signoff/pll
of a whole `signoff run` (or of `signoff sim`, which keeps the same layout).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER = "tt_27C_1v80"


def read(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the bench first")
    with open(path) as table:
        return list(csv.DictReader(table))


def lock_transient(run, out):
    figure, (phase_axis, tune_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for mode in ("dual", "fallback"):
        path = run / "spec" / "loop" / CORNER / f"loop_{mode}.csv"
        if not path.is_file():
            continue
        rows = read(path)
        time_us = [float(row["t_ref_s"]) * 1e6 for row in rows]
        phase_axis.plot(time_us, [float(row["error_ps"]) for row in rows], label=mode)
        tune_axis.plot(time_us, [float(row["vtune_i_v"]) for row in rows], label=mode)
    phase_axis.set_ylabel("t_fb - t_ref (ps)")
    phase_axis.set_ylim(-1200, 400)
    phase_axis.axhspan(-50, 50, color="0.9")
    phase_axis.legend()
    tune_axis.set_ylabel("vtune_i (V)")
    tune_axis.set_xlabel("time (us)")
    figure.suptitle(f"Lock from a 1 ns reference step, transistors, schematic, loop bench at {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)


def band_table(path):
    """Rows of vco_MODE_bands.txt: band, then the frequency at vtune_i 0.4, 0.9 and 1.4 V."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the vco bench first")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return {int(row[0]): [float(value) for value in row[1:4]] for row in rows}


def tuning_curves(run, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.2, 4.0))
    for axis, mode in zip(axes, ("dual", "fallback")):
        bands = band_table(run / "spec" / "vco" / CORNER / f"vco_{mode}_bands.txt")
        for band, frequencies in sorted(bands.items()):
            axis.plot([0.4, 0.9, 1.4], frequencies, color="C0", linewidth=0.8, marker=".")
        axis.axhspan(3.90, 4.10, color="0.9")
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("vtune_i (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Tuning curves of the 16 bands, schematic, vco bench at {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png", dpi=90)


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(run, out)
    lock_transient(run, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
