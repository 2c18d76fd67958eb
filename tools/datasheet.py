#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py         Performance tables of the datasheet from a run
# ----------------------------------------------------------------------------
"""Writes doc/performance.rst from the folders of one `signoff run signoff/pll.toml`.

    tools/datasheet.py build/signoff/pll doc/performance.rst "CI run of ..."

Every figure is read from what a bench printed (command.log of each bench at
each corner). A missing folder, log or figure stops the script, so a table
never holds a blank that was not measured.
"""
import json
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

CORNERS = ["tt_27C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
MODES = ["dual", "fallback"]
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$", re.M)


class Missing(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_log(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    values = {name: float(text) for name, text in VALUE.findall(path.read_text(errors="replace"))}
    if not values:
        raise Missing(f"{path} holds no figure")
    return values


class Run:
    def __init__(self, folder):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise Missing(f"{self.spec} is missing")
        self.cache = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.cache:
            self.cache[key] = read_log(self.spec / bench / corner / "command.log")
        return self.cache[key]

    def value(self, bench, corner, name):
        figures = self.figures(bench, corner)
        if name not in figures:
            raise Missing(f"{bench} printed no {name} at {corner}")
        return figures[name]

    def samples(self, bench, corner):
        folders = sorted(self.spec.glob(f"{bench}/{corner}_sample_*"))
        if not folders:
            raise Missing(f"no sample of {bench} at {corner}")
        return [read_log(folder / "command.log") for folder in folders]


# ----------------------------------------------------------------------------
# Figures derived here
# ----------------------------------------------------------------------------
def power_breakdown(total_mw, vdd, itank_ma, divider_mw):
    """Rows of the power table: the tank, each divider supply, and the rest by difference."""
    rows = [("Oscillator tank current", itank_ma * vdd)]
    rows += list(divider_mw.items())
    rest = total_mw - sum(power for _, power in rows)
    if rest < 0:
        raise ValueError(f"the blocks take {total_mw - rest:.2f} mW, more than the {total_mw:.2f} mW total")
    rows.append(("Bias, detector, pumps and filter (by difference)", rest))
    rows.append(("Total in lock", total_mw))
    return rows


# ----------------------------------------------------------------------------
# Device area of the undrawn cells
# ----------------------------------------------------------------------------
PARAMETER = re.compile(r"\b(w|l|m|ad|as)=([0-9.eE+-]+)", re.I)


def kit_cell_areas(text):
    """{cell: area in um2} from a Liberty file."""
    return {name: float(area) for name, area in
            re.findall(r'cell \("([^"]+)"\)\s*\{.*?\barea\s*:\s*([0-9.]+)', text, re.S)}


def device_area(text, kit_areas):
    """Area of the devices of one cell: active of each transistor (gate and both diffusions),
    capacitor and resistor bodies, and the kit's area of each standard cell."""
    total = 0.0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_")), None)
        if model is None:
            continue
        if model.startswith("sky130_fd_sc_hd__"):
            if model not in kit_areas:
                raise Missing(f"no area for {model} in the Liberty file")
            total += kit_areas[model]
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(line.split("$")[0])}
        if "w" not in values or "l" not in values:
            raise Missing(f"no w or l in: {line.strip()}")
        area = values["w"] * values["l"]
        if "fet" in model:
            area += values.get("ad", 0.0) + values.get("as", 0.0)
        total += area * values.get("m", 1.0)
    return total


def instances(text, cells):
    """{cell: count} of the subcircuit instances in a netlist."""
    counts = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X") and words[-1] in cells:
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def number(value, places):
    return "—" if value is None else f"{value:.{places}f}".replace("-", "−")


def table(intro, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def per_corner(run, bench, label, name, places, modes=MODES):
    cells = []
    for corner in CORNERS:
        parts = [number(run.value(bench, corner, name.format(mode=mode)), places) for mode in modes]
        cells.append(" / ".join(parts))
    return [label] + cells


def oscillator(run):
    both = "{mode}_"
    rows = [
        per_corner(run, "vco", "Lowest frequency (GHz)", both + "fmin_ghz", 3),
        per_corner(run, "vco", "Highest frequency (GHz)", both + "fmax_ghz", 3),
        per_corner(run, "vco", "Least overlap of adjacent bands (MHz)", both + "overlap_mhz", 0),
        per_corner(run, "vco", "Band nearest 4 GHz", both + "band_4ghz", 0),
        per_corner(run, "vco", "k_vi at 4 GHz (MHz/V)", both + "kvi_mhz_v", 0),
        per_corner(run, "vco", "k_vp at vcm, local (MHz/V)", both + "kvp_local_mhz_v", 0),
        per_corner(run, "vco", "Tank current (mA)", both + "itank_ma", 2),
        per_corner(run, "vco", "Lowest drain voltage (V)", both + "drain_min_v", 2),
        per_corner(run, "vco", "Highest drain voltage (V)", both + "drain_max_v", 2),
        per_corner(run, "vco", "Probe band, both modes (dual-tank band nearest 4 GHz)", "probe_band", 0, [None]),
        per_corner(run, "vco", "Drain fundamental at the probe (V)", both + "drain_fundamental_v", 2),
        per_corner(run, "vco", "Share of the cycle with the drain below 0.2 V in triode", both + "clip_fraction", 2),
        per_corner(run, "vco", "Gate gain G at the probe", both + "gate_gain", 2),
        per_corner(run, "vco", "Gate lead over its driving drain, g2 (°)", both + "g2_lead_deg", 1),
        per_corner(run, "vco", "Least gate gain G, every band and tuning end", both + "gate_gain_min", 2),
        per_corner(run, "vco", "Highest common-mode peak over 2·f0, probe band", both + "even_over_2f0", 3),
        per_corner(run, "vco", "Drain common-mode impedance at 2·f0 (Ω)", both + "cm_2f0_ohm", 1),
        per_corner(run, "vco", "Common-mode impedance at 2·f0, fallback over dual", "fallback_cm_ratio", 3, [None]),
        per_corner(run, "vco", "Drain second harmonic over fundamental", both + "h2_over_h1", 3),
        per_corner(run, "vco", "Drain second harmonic, dual over fallback", "h2_dual_over_fallback", 2, [None]),
        per_corner(run, "vco", "Peak thick-oxide terminal voltage over 5.5 V", "peak_thick_over_rating", 2, [None]),
        per_corner(run, "vco", "Peak thin-oxide terminal voltage over vdd", "peak_thin_over_rating", 2, [None]),
    ]
    return table("The oscillator figures below come from the vco bench, on the schematic with the extracted "
                 "bank. Each cell gives dual-tank / fallback where the figure has a mode.",
                 ["Figure"] + CORNERS, rows)


def phase_noise(run):
    rows = [
        per_corner(run, "model", "L(1 MHz), dual / fallback (dBc/Hz)", "{mode}_pn_1mhz_dbc", 1),
        per_corner(run, "model", "Flicker corner, dual / fallback (kHz)", "{mode}_flicker_corner_hz", 0),
        per_corner(run, "model", "Advantage of dual-tank over fallback (dB)", "pn_advantage_db", 2, [None]),
        per_corner(run, "model", "Band, dual / fallback", "{mode}_band", 0),
        per_corner(run, "model", "Core and tank sum (dBc/Hz)", "{mode}_core_dbc", 1),
        per_corner(run, "model", "Tuning path sum (dBc/Hz)", "{mode}_tuning_path_dbc", 1),
    ]
    rows[1] = [rows[1][0]] + [" / ".join(number(float(part.replace("−", "-")) / 1e3, 0) for part in cell.split(" / "))
                              for cell in rows[1][1:]]
    return table("Phase noise comes from the noise stage of the model bench and is an estimate: the impulse "
                 "sensitivity function of the simulated waveforms from charge kicks in one transient, with "
                 ".noise at the bias points of the cycle, in the band that the model bench locks in.",
                 ["Figure"] + CORNERS, rows)


def noise_sources(run, corner="tt_27C_1v80"):
    figures = run.figures("model", corner)
    names = sorted({key[len("dual_src_"):-len("_dbc")] for key in figures if key.startswith("dual_src_")},
                   key=lambda name: figures[f"dual_src_{name}_dbc"], reverse=True)
    if not names:
        raise Missing(f"the model bench printed no noise source at {corner}")
    rows = [[name.replace("_", " ").capitalize(),
             number(run.value("model", corner, f"dual_src_{name}_dbc"), 1),
             number(run.value("model", corner, f"fallback_src_{name}_dbc"), 1)] for name in names]
    rows.append(["Sum", number(run.value("model", corner, "dual_pn_1mhz_dbc"), 1),
                 number(run.value("model", corner, "fallback_pn_1mhz_dbc"), 1)])
    return table(f"Each source's share of the phase noise at 1 MHz offset at {corner} (noise stage of the "
                 "model bench, estimate) is listed below in dBc/Hz, largest first in dual-tank mode.",
                 ["Source", "Dual-tank", "Fallback"], rows)


def loop_model(run):
    codes = []
    for corner in CORNERS:
        codes.append(" / ".join(", ".join(number(run.value("model", corner, f"{mode}_{key}"), 0)
                                          for key in ("band", "kp", "ki")) for mode in MODES))
    rows = [
        ["Band, Kp, Ki after calibration"] + codes,
        per_corner(run, "model", "Closed-loop bandwidth (MHz)", "{mode}_bandwidth_mhz", 2),
        per_corner(run, "model", "Closed-loop peaking (dB)", "{mode}_peaking_db", 2),
        per_corner(run, "model", "Lock time from reset (µs)", "{mode}_lock_time_us", 2),
        per_corner(run, "model", "Random jitter, 10 kHz to 62.5 MHz (ps rms, estimate)", "{mode}_jitter_ps", 2),
        per_corner(run, "model", "Reference spur, transistor ripple (dBc)", "ref_spur_dbc", 1, [None]),
        per_corner(run, "model", "Reference spur, loop model (dBc)", "model_ref_spur_dbc", 1, [None]),
        per_corner(run, "model", "Detector reset pulse (ps)", "pfd_reset_ps", 0, [None]),
        per_corner(run, "model", "Detector offset (ps)", "pfd_offset_ps", 2, [None]),
        per_corner(run, "model", "Proportional pump mismatch (%)", "cp_prop_mismatch_pct", 2, [None]),
        per_corner(run, "model", "Integral pump mismatch (%)", "cp_int_mismatch_pct", 2, [None]),
        per_corner(run, "model", "Bias start-up (µs)", "startup_us", 3, [None]),
        per_corner(run, "model", "Divider delay, oscillator to fbi (ps)", "div_delay_ps", 0, [None]),
    ]
    return table("The loop figures come from the model bench: the loop model from reset, with the Verilated "
                 "control logic doing the band search, the gain trim and acquisition, on block figures that "
                 "the same bench measures on the schematic at that corner. Each cell gives dual-tank / "
                 "fallback where the figure has a mode.",
                 ["Figure"] + CORNERS, rows)


def transistor_loop(run):
    def cell(corner, name, places):
        modes = MODES if corner.startswith("tt") else ["dual"]
        return " / ".join(number(run.value("loop", corner, f"{mode}_{name}"), places) for mode in modes)

    rows = [[label] + [cell(corner, name, places) for corner in CORNERS] for label, name, places in (
        ("Phase error, last 40 reference cycles (ps)", "phase_error_ps", 2),
        ("Drift between the last two 20-cycle windows (ps)", "phase_drift_ps", 2),
        ("Mean phase error in lock (ps)", "phase_offset_ps", 2),
        ("Feedback count error, ten cycles on transistors", "step_count_error", 0),
        ("Correction of a 250 ps step in ten cycles (%)", "step_correction_pct", 1),
        ("Model error over the ten cycles (% of the step)", "model_error_pct", 1),
        ("Supply power in lock (mW)", "power_mw", 2),
    )]
    return table("The loop bench runs the two-run form at each corner: a settling run with a behavioural "
                 "oscillator and dividers fitted at the corner, then ten reference cycles on the whole "
                 "transistor deck with the loop model from the same start. At tt_27C_1v80 both modes run "
                 "(dual-tank / fallback); at the other corners, dual-tank mode.",
                 ["Figure"] + CORNERS, rows)


def divider(run, corner="tt_27C_1v80"):
    samples = run.samples("divider", corner)
    worst = max(samples, key=lambda s: s["quadrature_error_deg"])
    rows = [
        ["Worst quadrature error of the 2 GHz phases (°)", number(worst["quadrature_error_deg"], 2)],
        ["Worst duty error (%)", number(max(s["duty_error_4000mhz_pct"] for s in samples), 2)],
        ["Division, 2 GHz path / feedback path", f"{samples[0]['division_4000mhz']:.0f} / "
                                                 f"{samples[0]['feedback_division_4000mhz']:.0f}"],
    ]
    return table(f"The divider bench runs the chain from a 4 GHz tank signal at {corner} with "
                 f"{len(samples)} fixed-seed mismatch samples (schematic).", ["Figure", corner], rows)


def logic(run, corner="tt_27C_1v80"):
    rows = [
        ["Failed checks of the logic bench", number(run.value("logic", corner, "failures"), 0), "logic bench"],
        ["Cases run around the loop model", number(run.value("logic", corner, "cases"), 0), "logic bench"],
        ["Output bits unknown after reset (Icarus)", number(run.value("logic", corner, "reset_unknown_bits"), 0),
         "logic bench"],
        ["Detailed-route violations", number(run.value("flow", corner, "route_violations"), 0), "flow bench"],
        ["Worst setup slack, slow corner (ns)", number(run.value("flow", corner, "setup_slack_slow_ns"), 3),
         "flow bench"],
        ["Worst hold slack, slow corner (ns)", number(run.value("flow", corner, "hold_slack_slow_ns"), 3),
         "flow bench"],
        ["Worst setup slack, fast corner (ns)", number(run.value("flow", corner, "setup_slack_fast_ns"), 3),
         "flow bench"],
        ["Worst hold slack, fast corner (ns)", number(run.value("flow", corner, "hold_slack_fast_ns"), 3),
         "flow bench"],
        ["Standard cells, routed", number(run.value("flow", corner, "cell_count"), 0), "flow bench"],
        ["Standard-cell area, routed (µm²)", number(run.value("flow", corner, "area_um2"), 0), "flow bench"],
    ]
    return table("The control logic is judged by its bench around the loop model, an Icarus reset test and the "
                 "kit's stock OpenROAD flow, whose slacks include a 5% derate.", ["Figure", "Value", "Bench"], rows)


def power(run, corner="tt_27C_1v80"):
    samples = run.samples("divider", corner)
    supplies = {"CML divider": "power_cml_mw", "Phase buffers and clock-tree stages": "power_buffers_mw",
                "TSPC dividers": "power_tspc_mw", "Divide-by-four": "power_div4_mw"}
    divider_mw = {label: statistics.mean(s[key] for s in samples) for label, key in supplies.items()}
    vdd = float(corner.rsplit("_", 1)[1].replace("v", "."))
    rows = power_breakdown(run.value("loop", corner, "dual_power_mw"), vdd,
                           run.value("vco", corner, "dual_itank_ma"), divider_mw)
    sources = {"Oscillator tank current": "vco bench, tank current times vdd",
               "Total in lock": "loop bench, transistor run, dual-tank mode"}
    body = [[label, number(value, 2), sources.get(label, "divider bench, mean of the samples"
                                                   if label in divider_mw else "loop bench less the rows above")]
            for label, value in rows]
    return table(f"The supply power at {corner} in dual-tank mode splits as below (schematic). The control "
                 "logic is not in the transistor deck and is not counted.", ["Part", "Power (mW)", "Source"], body)


def area(run, bank_report, flow_corner="tt_27C_1v80"):
    if not LIBERTY.is_file():
        raise Missing(f"{LIBERTY} is missing")
    kit_areas = kit_cell_areas(LIBERTY.read_text())
    cells = ["bias", "pfd", "cp_prop", "cp_int", "lpf", "coil_p", "coil_s", "vco_core", "bank",
             "div_cml", "cml2cmos", "ctree_stage", "div_tspc", "div4"]
    count = instances((ROOT / "cells" / "pll_top.sp").read_text(), cells)
    count |= instances((ROOT / "cells" / "vco.sp").read_text(), cells)
    if not Path(bank_report).is_file():
        raise Missing(f"{bank_report} is missing")
    drawn_bank = json.loads(Path(bank_report).read_text()).get("figures", {}).get("bank.area_um2")
    if drawn_bank is None:
        raise Missing(f"{bank_report} gives no bank.area_um2")
    rows = []
    for cell in cells:
        each = device_area((ROOT / "cells" / f"{cell}.sp").read_text(), kit_areas)
        if cell == "bank":
            note = f"drawn: {drawn_bank:,.0f} µm² (signoff/bank.toml)"
        elif cell.startswith("coil"):
            note = "pi model with no drawn geometry; not estimated"
        else:
            note = "device area only"
        rows.append([cell, str(count.get(cell, 0)), f"{each:,.0f}" if each else "—",
                     f"{each * count.get(cell, 0):,.0f}" if each else "—", note])
    logic = run.figures("flow", flow_corner)
    rows.append(["pll_ctrl", "1", f"{logic['area_um2']:,.0f}", f"{logic['area_um2']:,.0f}",
                 f"routed: {logic['cell_count']:.0f} cells, die {logic['die_area_um2']:,.0f} µm² (flow bench)"])
    return table("The area of each block is listed below. The bank and the logic come from their layouts. "
                 "For the other blocks the device area is the sum of the transistors' active area (gate and "
                 "both diffusions), the capacitor and resistor bodies and the kit cells' own area; it is a "
                 "floor, since wiring and spacing are left out.",
                 ["Block", "Instances", "Device area each (µm²)", "Device area in all (µm²)", "Layout"], rows)


def write(run_folder, out, label):
    run = Run(run_folder)
    parts = [
        ".. Generated by tools/datasheet.py from the run folders; do not edit by hand.",
        "",
        f"The tables of this section were written by tools/datasheet.py from the {label}.",
        "",
        "6.1 Oscillator\n~~~~~~~~~~~~~~", oscillator(run),
        "6.2 Phase noise\n~~~~~~~~~~~~~~~", phase_noise(run), noise_sources(run),
        "6.3 Loop\n~~~~~~~~", loop_model(run),
        "6.4 Transistor loop\n~~~~~~~~~~~~~~~~~~~", transistor_loop(run),
        "6.5 Divider chain\n~~~~~~~~~~~~~~~~~", divider(run),
        "6.6 Power\n~~~~~~~~~", power(run),
        "6.7 Control logic\n~~~~~~~~~~~~~~~~~", logic(run),
    ]
    blocks = ["7.1 Area\n~~~~~~~~", area(run, Path(run_folder).parent / "bank" / "report.json")]
    Path(out).write_text("\n".join(parts))
    Path(out).with_name("area.rst").write_text("\n".join(parts[:3] + blocks))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: datasheet.py RUN_FOLDER OUTPUT.rst 'NAME OF THE RUN'", file=sys.stderr)
        sys.exit(2)
    try:
        write(*sys.argv[1:])
    except (Missing, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
