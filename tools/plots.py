#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py             Datasheet plots from a signoff run
# ----------------------------------------------------------------------------
"""Draws doc/plots/*.png from the tables that the benches leave in a run folder.

usage: plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is build/signoff/pll
of a whole `signoff run` (or of `signoff sim`, which keeps the same layout).
"""
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER = "tt_27C_1v80"


def read(path):
    return list(csv.DictReader(read_text(path).splitlines()))


def netlist(folder):
    """What the bench simulated: the schematic, with the bank extracted or not."""
    cells = read_text(folder / "cells.spice")
    extracted = any(line.startswith("* bank, extracted") for line in cells.splitlines())
    return "schematic, extracted bank" if extracted else "schematic"


def read_text(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the bench first")
    return path.read_text()


def lock_transient(run, out):
    folder = run / "spec" / "loop" / CORNER
    figure, (settle_axis, tune_axis, step_axis) = plt.subplots(3, 1, figsize=(6.4, 7.2))
    for mode, color in (("dual", "C0"), ("fallback", "C1")):
        path = folder / f"settle_{mode}.csv"
        if not path.is_file():
            continue
        rows = read(path)
        time_us = [float(row["t_ref_s"]) * 1e6 for row in rows]
        settle_axis.plot(time_us, [float(row["error_ps"]) for row in rows], color=color, label=mode)
        tune_axis.plot(time_us, [float(row["vtune_i_v"]) for row in rows], color=color, label=mode)

        # ten transistor cycles, each response from its own first cycle
        rows = read(folder / f"step_{mode}.csv")
        start = float(rows[0]["t_ref_s"])
        time_ns = [(float(row["t_ref_s"]) - start) * 1e9 for row in rows]
        step_axis.plot(time_ns, [float(row["error_ps"]) for row in rows], color=color, marker="o", markersize=3,
                       label=f"{mode}, transistors")
        step_axis.plot(time_ns, [float(row["model_error_ps"]) for row in rows], color=color, linestyle="--",
                       label=f"{mode}, loop model")
    settle_axis.set_title("Settling run: behavioural oscillator and dividers, transistor bias, detector, "
                          "pumps and filter", fontsize=8)
    settle_axis.set_ylabel("t_fb - t_ref (ps)")
    settle_axis.set_xlabel("time (us)")
    settle_axis.set_ylim(-1100, 300)
    settle_axis.axhspan(-50, 50, color="0.9")
    settle_axis.legend(fontsize=8)
    tune_axis.set_ylabel("vtune_i (V)")
    tune_axis.set_xlabel("time (us), settling run")
    step_axis.set_title("Transistor run: whole deck from the settled state, 250 ps step;\n"
                        "loop model from the same start", fontsize=8)
    step_axis.set_ylabel("t_fb - t_ref (ps)")
    step_axis.set_xlabel("time from the first reference edge (ns)")
    step_axis.legend(fontsize=7)
    figure.suptitle(f"Lock from a 1 ns reference step, {netlist(run / 'spec' / 'loop' / CORNER)}, "
                    f"loop bench at {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)


def mode_tables(run, name):
    """The vco bench's table of one kind for both modes, from its folder at CORNER."""
    folder = run / "spec" / "vco" / CORNER
    return {mode: read(folder / f"vco_{mode}_{name}.csv") for mode in ("dual", "fallback")}


def tuning_curves(run, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.2, 4.0))
    for axis, (mode, rows) in zip(axes, mode_tables(run, "curves").items()):
        columns = [key for key in rows[0] if key.startswith("f_")]
        volts = [float(key[2:].removesuffix("v_hz")) for key in columns]
        for row in rows:
            axis.plot(volts, [float(row[key]) / 1e9 for key in columns], color="C0", linewidth=0.8, marker=".")
        axis.axhspan(3.90, 4.10, color="0.9")
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("vtune_i (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Tuning curves of the 16 bands, {netlist(run / 'spec' / 'vco' / CORNER)}, "
                    f"vco bench at {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png", dpi=90)


def waveforms(run, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.2, 4.0))
    for axis, (mode, rows) in zip(axes, mode_tables(run, "cycle").items()):
        time_ps = [float(row["t_ps"]) for row in rows]
        for key, style in (("d1_v", "C0-"), ("d2_v", "C0--"), ("g1_v", "C3-"), ("g2_v", "C3--")):
            axis.plot(time_ps, [float(row[key]) for row in rows], style, linewidth=1.0, label=key.removesuffix("_v"))
        axis.axhline(0.2, color="0.6", linewidth=0.6)
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("time (ps)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"One cycle of drains and gates, band nearest 4 GHz, "
                    f"{netlist(run / 'spec' / 'vco' / CORNER)}, vco bench at {CORNER}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "vco_waveforms.png", dpi=90)


def phase_noise(run, out):
    rows = read(run / "spec" / "model" / CORNER / "noise_sources.csv")
    floor = -160.0
    levels = {mode: [max(float(row[f"{mode}_dbc"]), floor) if row[f"{mode}_dbc"] != "nan" else floor
                     for row in rows] for mode in ("dual", "fallback")}
    order = sorted(range(len(rows)), key=lambda k: levels["dual"][k])
    names = [rows[k]["source"] for k in order]
    figure, axis = plt.subplots(figsize=(7.2, 4.8))
    for offset, (mode, color) in ((-0.2, ("dual", "C0")), (0.2, ("fallback", "C1"))):
        values = [levels[mode][k] for k in order]
        total = 10 * math.log10(sum(10 ** (v / 10) for v in values))
        axis.barh([k + offset for k in range(len(order))], [v - floor for v in values], left=floor, height=0.4,
                  color=color, label=f"{mode}, total {total:.1f} dBc/Hz")
    axis.axvline(-108, color="0.3", linewidth=0.8, linestyle="--", label="limit, dual at every corner")
    axis.set_yticks(range(len(order)), names, fontsize=8)
    axis.set_xlim(floor, -100)
    axis.set_xlabel("contribution to L(1 MHz) (dBc/Hz)")
    axis.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Oscillator phase noise by source, estimate from the ISF and .noise,\n"
                    f"{netlist(run / 'spec' / 'model' / CORNER)}, "
                    f"noise stage of the model bench at {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=90)


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(run, out)
    waveforms(run, out)
    lock_transient(run, out)
    phase_noise(run, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
