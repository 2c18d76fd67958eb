#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py              Loop model inputs, settling and transistor step runs
# ----------------------------------------------------------------------------
"""Command benches "model" and "loop" of signoff/pll.toml, chosen by the first argument.

LOOP_WHOLE=1 makes the loop stage run the whole transistor loop from a 1 ns
step in place of its two runs (make loop-whole), and LOOP_WHOLE_CYCLES=N
shortens that run for a trial.
"""
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import phase  # noqa: E402
import blocks  # noqa: E402
import noise  # noqa: E402
import tuning  # noqa: E402
import vco  # noqa: E402

ROOT = ngspice.ROOT
MODEL = ROOT / "build" / "model" / "pll_model"

F_TARGET  = 4.000e9
F_REF     = 125e6
PERIOD    = 1 / F_REF
N_DIV     = 32
WINDOW    = 40

SETTLE_STEP    = 100e-12              # reference after the first feedback edge, from settled_start
SETTLE_CYCLES  = 240
SETTLE_MAX_DT  = 1e-9
STEP_SHIFT     = 250e-12              # feedback early, beyond the settled offset
STEP_CYCLES    = 10
WHOLE_STEP     = 1e-9
WHOLE_STOP     = 2.3e-6
T_STEP         = 5e-12
T_RELEASE      = 10e-9
REF_EDGE       = 50e-12
RUN_MINUTES    = 30
WHOLE_MINUTES  = 420


# ----------------------------------------------------------------------------
# Pure steps
# ----------------------------------------------------------------------------


def chain_delay(stages):
    """Sum of stage delays, each from the last input crossing before the stage's output edge.

    stages is a list of (input crossings, output edge time), in the order of
    the chain. A stage whose output edge has no input crossing before it
    cannot be timed.
    """
    total = 0.0
    for number, (crossings, edge) in enumerate(stages):
        before = [time for time in crossings if time <= edge]
        if not before:
            raise ValueError(f"stage {number}: no input crossing before its output edge")
        total += edge - max(before)
    return total


def crossings(samples, threshold, rising_only=False):
    """Times where a sampled waveform crosses threshold, linearly interpolated."""
    out = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if (v0 < threshold <= v1) or (not rising_only and v0 >= threshold > v1):
            out.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return out


def model_difference(transistor, model, step):
    """Largest difference of two step responses, each taken from its own first cycle, in percent of the step."""
    if len(transistor) != len(model) or len(transistor) < 2:
        raise ValueError("step responses differ in length or are too short")
    if step == 0:
        raise ValueError("no step to compare against")
    values = (*transistor, *model)
    if any(not math.isfinite(v) for v in values):
        raise ValueError("a step response value is not a number")
    gaps = [abs((t - transistor[0]) - (m - model[0])) for t, m in zip(transistor, model)]
    return 100 * max(gaps) / abs(step)


def param_lines(entries):
    """Lines of the loop model's parameter file: NAME VALUE [VALUE ...] in SI units."""
    lines = []
    for entry in entries:
        if isinstance(entry, str):
            lines.append(f"# {entry}" if entry else "")
            continue
        name, *values = entry
        if not values:
            raise ValueError(f"{name} has no value")
        words = []
        for value in values:
            if isinstance(value, str):
                words.append(value)
            elif isinstance(value, int):
                words.append(str(value))
            elif math.isfinite(value):
                words.append(f"{value:.9g}")
            else:
                raise ValueError(f"{name} holds a value that is not a number")
        lines.append(" ".join([name, *words]))
    return "\n".join(lines) + "\n"


def model_values(output):
    """name = value lines printed by the loop model."""
    values = {}
    for line in output.splitlines():
        match = ngspice.VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Oscillator measurements
# ----------------------------------------------------------------------------
def codes_for(band, mode, kp=0, ki=0):
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes["mode"] = 1 if mode == "fallback" else 0
    codes |= {f"kp{bit}": (kp >> bit) & 1 for bit in range(6)}
    codes |= {f"ki{bit}": (ki >> bit) & 1 for bit in range(5)}
    codes |= {"preset_p0": 0, "preset_p1": 0, "preset_i0": 0, "preset_i1": 0, "en": 1}
    return codes


def loads_deck(corner, mode, band, vtune_i):
    """Operating point and a 1 MHz AC run of the oscillator with its divider load."""
    vdd = corner.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *vco.ties(codes_for(band, mode)),
        "Xbias en iref_cp nb_cml vg_osc itank_bias vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss bias",
        "Vitank itank_bias itank 0",
        f"Vti vtune_i 0 DC {vtune_i:.5f} AC 1",
        f"Vtp vtune_p 0 DC {vdd / 2:.5f} AC 1",
        "Xv d1 d2 vtune_i vtune_p vcm band0 band1 band2 band3 mode itank vg_osc vdd vss vco",
        "Xdiv d1 d2 ip in qp qn nb_cml vdd vss div_cml",
        *vco.nodesets(corner, band, mode),
        ".control",
        "set num_threads=1",
        "op",
        "print v(itank) i(Vitank)",
        "ac lin 1 1e6 1e6",
        "let c_vtune_i = abs(imag(i(Vti)))/(2*pi*1e6)",
        "let c_vtune_p = abs(imag(i(Vtp)))/(2*pi*1e6)",
        "print c_vtune_i c_vtune_p",
        ".endc",
    ]
    return ngspice.deck(corner, f"oscillator loads, {mode} band {band}", "\n".join(lines), includes=["cells/vco.sp"])


def oscillator_loads(corner, mode, band, vtune_i):
    """Varactor loads on the tuning inputs and the tank's DC load on the bias."""
    name = f"loads_{mode}_b{band}"
    keys = ["v(itank)", "i(vitank)", "c_vtune_i", "c_vtune_p"]
    output, _ = ngspice.simulate(corner, name, loads_deck(corner, mode, band, vtune_i))
    values = {}
    for line in output.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() in keys:
            values[words[0].strip().lower()] = float(words[1].split()[0])
    if missing := [key for key in keys if key not in values]:
        raise ngspice.Failure(f"{name}: no value printed for {', '.join(missing)}")
    current = abs(values["i(vitank)"])
    if not current > 0 or not values["c_vtune_i"] > 0 or not values["c_vtune_p"] > 0:
        raise ngspice.Failure(f"{name}: no tank current or no varactor load")
    return {"c_vtune_i": values["c_vtune_i"], "c_vtune_p": values["c_vtune_p"],
            "r_tank": values["v(itank)"] / current}


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
TANK_SWING = 1.25                     # V a side, drains swing 0 to 2.5 V
TANK_OHMS  = 200                      # source impedance a side, near the tank's
DELAY_STOP = 16e-9

# chain as placed in pll_top, with the node whose edge each stage is timed from
DELAY_CHAIN = [("tank", "0"), ("qdiff", "0"), ("fb_2g", "half"), ("fb_1g", "half"), ("fb_500m", "half"),
               ("fbi", "half")]


def delay_deck(corner, frequency):
    vdd = corner.vdd
    body = f"""
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vdd_bench 0 {vdd}
Xtie vss vss vdd_bench vdd_bench en tie_lo sky130_fd_sc_hd__conb_1
Xbias en iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss bias
Rtank_load itank vss 100

* tank drains through the tank's own source impedance
Vtank_p tank_p 0 SIN({TANK_SWING} {TANK_SWING} {frequency:.6e} 0 0 0)
Vtank_n tank_n 0 SIN({TANK_SWING} {TANK_SWING} {frequency:.6e} 0 0 180)
Rtank_p tank_p d1 {TANK_OHMS}
Rtank_n tank_n d2 {TANK_OHMS}

* divide-by-four reset from the logic, through a kit buffer
Vreset reset_source 0 PWL(0 {vdd} 3n {vdd} 3.05n 0)
Rreset reset_source reset_drive 50
Xreset reset_drive vss vss vdd_bench vdd_bench rst_div sky130_fd_sc_hd__buf_2

* chain and loads as in pll_top
Xdiv d1 d2 ip in qp qn nb_cml vdd vss div_cml
Xbuf_i ip in clk_i_drive nb_cml vdd vss cml2cmos
Xbuf_ib in ip clk_ib_drive nb_cml vdd vss cml2cmos
Xbuf_q qp qn clk_q_drive nb_cml vdd vss cml2cmos
Xbuf_qb qn qp clk_qb_drive nb_cml vdd vss cml2cmos
Xtree_i clk_i_drive clk_i vdd vss ctree_stage
Xtree_ib clk_ib_drive clk_ib vdd vss ctree_stage
Xtree_q clk_q_drive clk_q vdd vss ctree_stage
Xtree_qb clk_qb_drive clk_qb vdd vss ctree_stage
Xbuf_fb qp qn fb_2g nb_cml vdd vss cml2cmos
Xbuf_dummy ip in dummy_2g nb_cml vdd vss cml2cmos
Xtspc1 fb_2g fb_1g fb_1g_b vdd vss div_tspc
Xtspc2 fb_1g fb_500m fb_500m_b vdd vss div_tspc
Xdiv4 fb_500m rst_div fbi fbq vdd vss div4

* detector input on fbi
Xfb_load fbi vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_2

* kit buffer of the behavioural divider, driven with a 30 ps edge
Vedge edge_source 0 PULSE(0 {vdd} 4n 30p 30p 2n 4n)
Redge edge_source edge 50
Xedge_buffer edge vss vss vdd vdd edge_out sky130_fd_sc_hd__clkbuf_2
Xedge_load edge_out vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_2

Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_ip ip vss 4f
Cw_in in vss 4f
Cw_qp qp vss 4f
Cw_qn qn vss 4f
Cw_fb_2g fb_2g vss 3f
Cw_dummy_2g dummy_2g vss 3f
Cw_fb_1g fb_1g vss 2f
Cw_fb_500m fb_500m vss 2f
Cw_fbi fbi vss 5f

.option method=trap
.control
set num_threads=1
save v(d1) v(d2) v(qp) v(qn) v(fb_2g) v(fb_1g) v(fb_500m) v(fbi) v(edge) v(edge_out)
tran {T_STEP:.3e} {DELAY_STOP:.4e} 0 {T_STEP:.3e}
let tank = v(d1) - v(d2)
let qdiff = v(qp) - v(qn)
wrdata delay_chain.txt tank qdiff v(fb_2g) v(fb_1g) v(fb_500m) v(fbi)
meas tran buffer_delay trig v(edge) val={vdd / 2:.4f} rise=1 targ v(edge_out) val={vdd / 2:.4f} rise=1
.endc
"""
    return ngspice.deck(corner, f"divider delay at {frequency / 1e9:.3f} GHz", body)


def read_columns(path, count):
    """wrdata output with count vectors: a list of (time, value) samples for each."""
    columns = [[] for _ in range(count)]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ngspice.Failure(f"{path}: line with {len(words)} columns, {2 * count} expected")
        numbers = [float(word) for word in words]
        for k in range(count):
            columns[k].append((numbers[2 * k], numbers[2 * k + 1]))
    if not columns[0]:
        raise ngspice.Failure(f"{path}: no samples")
    return columns


def divider_delay(corner, frequency=F_TARGET):
    """Tank crossing to fbi at the detector input, and the kit buffer delay of the behavioural divider."""
    name = f"delay_{round(frequency / 1e6)}mhz"
    _, values = ngspice.simulate(corner, name, delay_deck(corner, frequency), expect=["buffer_delay"])
    columns = read_columns(corner.folder / "delay_chain.txt", len(DELAY_CHAIN))
    half = corner.vdd / 2
    levels = [0.0 if level == "0" else half for _, level in DELAY_CHAIN]
    release = 3.05e-9 + 2e-9
    edges = [t for t in crossings(columns[-1], levels[-1], rising_only=True) if t > release]
    if not edges:
        raise ngspice.Failure(f"{name}: no fbi edge after the divider reset")
    stages, edge = [], edges[0]
    for k in range(len(DELAY_CHAIN) - 1, 0, -1):
        inputs = crossings(columns[k - 1], levels[k - 1])
        stages.insert(0, (inputs, edge))
        earlier = [time for time in inputs if time <= edge]
        if not earlier:
            raise ngspice.Failure(f"{name}: {DELAY_CHAIN[k][0]} edge at {edge:.4e} s has no input edge before it")
        edge = max(earlier)
    return {"div_delay": chain_delay(stages), "buffer_delay": values["buffer_delay"],
            "cpu_s": values["ngspice_cpu_s"]}


# ----------------------------------------------------------------------------
# Settling run, behavioural oscillator and dividers
# ----------------------------------------------------------------------------
LOOP_WIRES = [("up", 4), ("upb", 4), ("dn", 4), ("dnb", 4), ("iref_cp", 5), ("nb_cml", 10), ("vtune_p", 5),
              ("vtune_i", 5), ("vcm", 5), ("fbi", 5)]


def reference_lines(corner, start=1.0):
    """Reference through a kit buffer, first edge at start (far off when it is placed during the run)."""
    vdd = corner.vdd
    return [
        f"Vref ref_source 0 PULSE(0 {vdd} {start:.9e} {REF_EDGE:.3e} {REF_EDGE:.3e} {PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})",
        "Rref ref_source ref_drive 50",
        "Xref_buffer ref_drive vss vss vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_2",
    ]


def logic_loads(nets):
    """A kit inverter on each net that the control logic samples."""
    return ["* control logic inputs"] + [f"Xlogic_{net} {net} vss vss vdd vdd {net}_logic sky130_fd_sc_hd__inv_1"
                                         for net in nets]


def place_reference(corner, feedback, lead):
    """Stop at the first feedback edge and start the reference lead after it, at its source."""
    vdd = corner.vdd
    return [
        f"meas tran tfirst when v({feedback})={vdd / 2:.4f} rise=1",
        f"let ref_start = tfirst + {lead:.6e}",
        "let ref_margin = ref_start - time[length(time) - 1]",
        "print ref_margin",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_start {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e} ]",
        "delete all",
        "resume",
    ]


def settled_start(point, codes, detector, r_p, vcm):
    """vtune_i and vtune_p of the settled loop, estimated before the settling run.

    The proportional pump's net charge at the detector's static offset, scaled
    from the detector bench's codes to the trimmed Kp, flows through R_p and
    sets vtune_p. vtune_i then holds the oscillator at F_TARGET. From the lock
    voltages, vtune_i settles 13 to 20 mV away, and the loop's slowest mode
    (36 to 65 cycles) had not removed that by cycle 240. This estimate lies
    within 2 mV.
    """
    values = (detector["gain_prop_a"], detector["offset_s"], detector["offset_prop_s"], r_p, vcm)
    if any(not math.isfinite(value) for value in values) or not r_p > 0:
        raise ngspice.Failure("settled start: a detector or filter value is not a number")
    charge = detector["gain_prop_a"] * (detector["offset_s"] - detector["offset_prop_s"]) * codes["kp"] / blocks.KP
    shift_p = r_p * charge / PERIOD
    pull = codes["kvp"] * shift_p + codes["qvp"] * shift_p ** 2
    try:
        shift_i = tuning.solve({"x1": 0.0, "a": 0.0, "b": point["kvi"], "c": point["qvi"]}, -pull)["x"]
    except ValueError as error:
        raise ngspice.Failure(f"settled start: {error}")
    return {"vtune_i": point["vtune_i"] + shift_i, "vtune_p": vcm + shift_p}


def settle_deck(corner, mode, point, codes, loads, delays, cycles, start):
    vdd = corner.vdd
    behaviour = (f"f0={F_TARGET:.9e} vi0={point['vtune_i']:.6f} kvi={point['kvi']:.6e} qvi={point['qvi']:.6e} "
                 f"kvp={codes['kvp']:.6e} qvp={codes['qvp']:.6e} "
                 f"delay={max(0.0, delays['div_delay'] - delays['buffer_delay']):.6e} "
                 f"cvi={loads['c_vtune_i']:.6e} cvp={loads['c_vtune_p']:.6e} rtank={loads['r_tank']:.4f}")

    # The behavioural feedback first rises half a cycle in, so the reference
    # is placed from that time and needs no edge search.
    first_reference = PERIOD / 2 + SETTLE_STEP
    stop = first_reference + (cycles - 0.5) * PERIOD
    tie = {net: "tie_hi" if bit else "tie_lo" for net, bit in codes_for(point["band"], mode, codes["kp"],
                                                                         codes["ki"]).items()}

    def pins(prefix, bits):
        return " ".join(tie[f"{prefix}{bit}"] for bit in range(bits))

    lines = [
        "* supplies; the bench drivers have their own so that power is the IP's",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbench vdd_bench 0 {vdd}",
        "",
        *reference_lines(corner, first_reference - REF_EDGE / 2),
        "",
        "* one kit tie cell holds every code pin, so that no tie is simulated twice",
        "Xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* loop blocks as placed in pll_top, around the behavioural oscillator and dividers",
        f"Xbias {tie['en']} iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss bias",
        "Xpfd ref fbi up upb dn dnb late early vdd vss pfd",
        f"Xcpp up upb dn dnb {pins('kp', 6)} iref_cp vtune_p vdd vss cp_prop",
        f"Xcpi up upb dn dnb {pins('ki', 5)} iref_cp vtune_i vdd vss cp_int",
        f"Xlpf vtune_p vtune_i vcm {tie['preset_p0']} {tie['preset_p1']} {tie['preset_i0']} {tie['preset_i1']} "
        "v_lo v_mid v_hi vp_lo vp_hi vdd vss lpf",
        f"Xosc fbi vtune_i vtune_p vcm itank vdd vss osc_div {behaviour}",
        *[f"Cw_{net} {net} vss {value}f" for net, value in LOOP_WIRES],
        *logic_loads(["fbi", "late", "early"]),
        "",
        f".ic v(vtune_i)={start['vtune_i']:.6f} v(vtune_p)={start['vtune_p']:.6f}",
        detector_reset(corner, "xpfd"),
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "save v(ref) v(ref_source) v(fbi) v(vtune_i) v(vtune_p) v(xlpf.rp_mid) v(vcm)",
        f"tran {SETTLE_MAX_DT:.3e} {stop:.6e} 0 {SETTLE_MAX_DT:.3e}",
        f"meas tran ref_lag trig v(ref_source) val={vdd / 2:.4f} rise=1 targ v(ref) val={vdd / 2:.4f} rise=1",
        *phase.measures("e", "ref", "fbi", vdd / 2, f"{max(0.0, first_reference - PERIOD / 2):.6e}", PERIOD, cycles,
                        vectors=[("vi", "v(vtune_i)"), ("vp", "v(vtune_p)")]),
        "meas tran final_rp find v(xlpf.rp_mid) at=$&e_quiet",
        f"let mean_from = e_t{cycles - WINDOW}",
        f"let mean_to = e_t{cycles - 1}",
        "meas tran mean_vp avg v(vtune_p) from=$&mean_from to=$&mean_to",
        "meas tran mean_vi avg v(vtune_i) from=$&mean_from to=$&mean_to",
        "meas tran mean_vcm avg v(vcm) from=$&mean_from to=$&mean_to",
        ".endc",
    ]
    return ngspice.deck(corner, f"PLL settling run, behavioural oscillator, {mode} band {point['band']}",
                        "\n".join(lines), includes=["benches/behavioural/osc_div.sp"])


def write_table(path, rows, model=None):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["cycle", "t_ref_s", "error_ps", "vtune_i_v", "vtune_p_v"] + (["model_error_ps"] if model else []))
        for k, row in enumerate(rows):
            extra = [f"{model[k] * 1e12:.4f}"] if model else []
            writer.writerow([k, f"{row['t_ref']:.9e}", f"{row['error'] * 1e12:.4f}", f"{row['vi']:.6f}",
                             f"{row['vp']:.6f}", *extra])


def cycle_rows(values, errors, prefix="e"):
    return [{"t_ref": values[f"{prefix}_t{k}"], "error": error, "vi": values[f"{prefix}_vi{k}"],
             "vp": values[f"{prefix}_vp{k}"]} for k, error in enumerate(errors)]


def settle(corner, mode, point, codes, loads, delays, start):
    name = f"settle_{mode}"
    text = settle_deck(corner, mode, point, codes, loads, delays, SETTLE_CYCLES, start)
    expect = ["ref_lag", "final_rp", "mean_vp", "mean_vi", "mean_vcm"]
    _, values = ngspice.simulate(corner, name, text, minutes=RUN_MINUTES, expect=expect)
    errors = phase.errors(values, "e", SETTLE_CYCLES, PERIOD)
    rows = cycle_rows(values, errors)
    write_table(corner.folder / f"settle_{mode}.csv", rows)
    figures = phase.lock_figures(errors, WINDOW)
    return {**figures, "settle_step_ps": errors[0] * 1e12, "settle_cpu_s": values["ngspice_cpu_s"],
            "ref_lag": values["ref_lag"], "offset": figures["phase_mean_ps"] * 1e-12,
            "final": {"vtune_i": rows[-1]["vi"], "vtune_p": rows[-1]["vp"], "rp_mid": values["final_rp"]},
            "mean": {"vtune_i": values["mean_vi"], "vtune_p": values["mean_vp"], "vcm": values["mean_vcm"]}}


def table_current(voltages, bits, code, v):
    """Current of a whole code at v, from the per-bit tables."""
    if not 0 <= code < 1 << len(bits):
        raise ValueError(f"code {code} does not fit {len(bits)} bits")
    return sum(tuning.interpolate(voltages, bits[bit], v) for bit in range(len(bits)) if (code >> bit) & 1)


def pump_leaks(pumps, codes, settled, r_p, reset, period=PERIOD):
    """Net pump currents beyond the static tables, from the settled state of the settling run.

    In the settled loop the integral pump delivers no net charge, and the
    proportional pump sinks exactly what R_p carries from vcm. The pump tables
    with the detector's pulse widths at the settled phase give part of that,
    and the rest is the switches' charge at each edge, which the model takes
    as a leak into each node.
    """
    offset, mean = settled["offset"], settled["mean"]
    up_time, dn_time = reset + max(offset, 0.0), reset + max(-offset, 0.0)
    net = {}
    for kind, code, v in (("prop", codes["kp"], mean["vtune_p"]), ("int", codes["ki"], mean["vtune_i"])):
        up = table_current(pumps["v"], pumps[f"{kind}_up"], code, v)
        down = table_current(pumps["v"], pumps[f"{kind}_dn"], code, v)
        net[kind] = (up * up_time - down * dn_time) / period
    through_r_p = (mean["vcm"] - mean["vtune_p"]) / r_p
    return {"prop": -through_r_p - net["prop"], "int": -net["int"]}


# ----------------------------------------------------------------------------
# Transistor run, whole deck
# ----------------------------------------------------------------------------
def detector_reset(corner, pfd):
    """.ic that starts the detector with both latches clear.

    With ref and fb both low the detector's latches are bistable, so the
    operating point may hold up or down on and pump a tuning node for the
    whole time before the first reference edge.
    """
    nodes = {"ref_set": 0.0, "fb_set": 0.0, "up_n": corner.vdd, "dn_n": corner.vdd}
    return " ".join([".ic", *[f"v({pfd}.{node})={value:.4f}" for node, value in nodes.items()]])


def transistor_deck(corner, mode, band, codes, start, lead, cycles, name):
    """Whole deck from a given state; the reference starts lead after the first feedback edge."""
    vdd = corner.vdd
    stop = T_RELEASE + 5e-9 + lead + (cycles + 0.5) * PERIOD
    first_window = f"tfirst + {lead - PERIOD / 2:.6e}"
    lines = [
        "* supplies; the bench drivers have their own so that power is the IP's",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbench vdd_bench 0 {vdd}",
        "",
        *reference_lines(corner),
        f"Vreset reset_source 0 PWL(0 {vdd} {T_RELEASE:.6e} {vdd} {T_RELEASE + 50e-12:.6e} 0)",
        "Rreset reset_source reset_drive 50",
        "Xreset_buffer reset_drive vss vss vdd_bench vdd_bench rst_div sky130_fd_sc_hd__buf_2",
        "",
        *vco.ties(codes_for(band, mode, codes["kp"], codes["ki"])),
        "",
        "Xpll ref en rst_div band0 band1 band2 band3 mode kp0 kp1 kp2 kp3 kp4 kp5 ki0 ki1 ki2 ki3 ki4",
        "+ preset_p0 preset_p1 preset_i0 preset_i1 clk_i clk_ib clk_q clk_qb fbi fbq late early vdd vss pll_top",
        "",
        *logic_loads(["fbi", "fbq", "late", "early"]),
        "",
        " ".join([".ic", *[f"v(xpll.{node})={value:.6f}" for node, value in start.items()]]),
        *vco.start_lines("xpll.xvco", corner),
        *vco.nodesets(corner, band, mode, bank="xpll.xvco.xbank"),
        detector_reset(corner, "xpll.xpfd"),
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "save v(ref) v(ref_source) v(fbi) v(xpll.vtune_i) v(xpll.vtune_p) v(xpll.vcm) i(vdd)",
        f"stop when v(fbi) > {vdd / 2:.4f}",
        f"tran {T_STEP:.3e} {stop:.6e} 0 {T_STEP:.3e}",
        *place_reference(corner, "fbi", lead),
        *phase.measures("e", "ref", "fbi", vdd / 2, first_window, PERIOD, cycles,
                        vectors=[("vi", "v(xpll.vtune_i)"), ("vp", "v(xpll.vtune_p)")]),
        f"let power_from = e_t{max(0, cycles - WINDOW)}",
        f"let power_to = e_t{cycles - 1}",
        "meas tran supply_current avg i(vdd) from=$&power_from to=$&power_to",
        "meas tran mean_vp avg v(xpll.vtune_p) from=$&power_from to=$&power_to",
        "meas tran mean_vi avg v(xpll.vtune_i) from=$&power_from to=$&power_to",
        "meas tran mean_vcm avg v(xpll.vcm) from=$&power_from to=$&power_to",
        f"wrdata {name}_fbi.txt v(fbi)",
        ".endc",
    ]
    return ngspice.deck(corner, f"PLL whole transistor deck, {mode} band {band}", "\n".join(lines),
                        includes=["cells/vco.sp", "cells/pll_top.sp"])


def transistor_run(corner, mode, band, codes, start, lead, cycles, name, minutes):
    text = transistor_deck(corner, mode, band, codes, start, lead, cycles, name)
    expect = ["ref_margin", "supply_current", "mean_vp", "mean_vi", "mean_vcm"]
    _, values = ngspice.simulate(corner, name, text, minutes=minutes, expect=expect)
    if not values["ref_margin"] > 0:
        raise ngspice.Failure(f"{name}: the first reference edge was placed before the stop")

    reference = [values[f"e_t{k}"] for k in range(cycles)]
    samples = read_columns(corner.folder / f"{name}_fbi.txt", 1)[0]
    counted = phase.rising_edges(samples, corner.vdd / 2, reference[0] - PERIOD / 2, reference[-1] + PERIOD / 2)
    result = {"count_error": abs(counted - cycles), "cpu_s": values["ngspice_cpu_s"],
              "power_mw": -values["supply_current"] * corner.vdd * 1e3}
    if counted != cycles:
        return result
    errors = phase.errors(values, "e", cycles, PERIOD)
    result["rows"] = cycle_rows(values, errors)
    result["errors"] = errors
    result["mean"] = {"vtune_i": values["mean_vi"], "vtune_p": values["mean_vp"], "vcm": values["mean_vcm"]}
    return result


def step_start(settled):
    """Node voltages for .ic from the settling run's last quiet point."""
    return {"vtune_i": settled["final"]["vtune_i"], "vtune_p": settled["final"]["vtune_p"],
            "xlpf.rp_mid": settled["final"]["rp_mid"]}


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
MISSING_BAND = 3                      # exit status of a reset run that entered a band without a table


def run_model(corner, params, scenario, mode, *arguments, missing=False):
    """The model's printed values. With missing, a reset run that stops at a
    band without a tuning table returns {"missing_band": B} instead of failing."""
    if not MODEL.is_file():
        raise ngspice.Failure(f"{MODEL.relative_to(ROOT)} is missing; build it with make model")
    command = [str(MODEL), str(params), scenario, "--mode", mode, *[str(word) for word in arguments]]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = corner.folder / f"pll_model_{scenario}_{mode}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if missing and result.returncode == MISSING_BAND:
        values = model_values(result.stdout)
        if "missing_band" in values:
            return {"missing_band": values["missing_band"]}
    if result.returncode != 0:
        raise ngspice.Failure(f"pll_model {scenario} exited {result.returncode}: {result.stderr.strip()[:300]}")
    return model_values(result.stdout)


def reset_with_tables(tables, write, reset, ramp, bands=16):
    """The model from reset, with a tuning table for every band that its calibration enters.

    tables maps band to curve and grows in place; write(tables) writes the
    parameter file, reset(params) runs the model and returns its values, and
    ramp(band) measures one band's curve. The calibration's search is the
    logic's, so the model names each band it needs; a band asked for twice,
    or outside the bank, fails.
    """
    for _ in range(bands + 1):
        values = reset(write(tables))
        if "missing_band" not in values:
            return values
        band = values["missing_band"]
        if band != int(band) or not 0 <= band < bands:
            raise ngspice.Failure(f"pll_model asked for band {band:g}, outside the bank")
        if int(band) in tables:
            raise ngspice.Failure(f"pll_model asked again for band {int(band)}, whose table it was given")
        tables[int(band)] = ramp(int(band))
    raise ngspice.Failure("pll_model asked for more bands than the bank has")


def model_step(corner, params, mode, band, codes, vtune_i, vtune_p, step, cycles):
    values = run_model(corner, params, "step", mode, "--band", band, "--kp", codes["kp"],
                       "--ki", codes["ki"], "--vtune-i", f"{vtune_i:.6f}", "--vtune-p", f"{vtune_p:.6f}",
                       "--step-ps", f"{step * 1e12:.4f}", "--cycles", cycles)
    missing = [k for k in range(cycles) if f"error_ps_{k}" not in values]
    if missing:
        raise ngspice.Failure(f"pll_model step printed no error_ps_{missing[0]}")
    return [values[f"error_ps_{k}"] * 1e-12 for k in range(cycles)]


def block_entries(corner, blocks_figures, loads, delays):
    """Entries that every scenario needs, from the block benches and the oscillator loads."""
    pumps = blocks_figures["pumps"]
    filters = blocks_figures["filter"]
    detector = blocks_figures["detector"]
    presets = blocks_figures["presets"]
    entries = [
        f"loop model parameters at {corner.name}, measured by benches/loop.py",
        ("corner", corner.name),
        ("vdd", corner.vdd),
        ("temp", corner.temp),
        ("f_ref", F_REF),
        ("n_div", N_DIV),
        "",
        "filter, with the varactor loads of the oscillator",
        ("r_p", filters["r_p"]),
        ("c_p", filters["c_p"] + loads["c_vtune_p"]),
        ("c_i", filters["c_i"] + loads["c_vtune_i"]),
        *[(key, presets[key]) for key in ("vcm", "v_lo", "v_mid", "v_hi", "vp_lo", "vp_hi")],
        ("preset_settle", presets["settle_i_s"]),
        ("preset_settle_p", presets["settle_p_s"]),
        ("startup", blocks_figures["startup"]),
        "",
        "detector and dividers",
        ("pfd_reset", detector["reset_s"]),
        *([("pfd_window", detector["window_s"])] if "window_s" in detector else []),
        ("pfd_delay", detector["delay_s"]),
        ("div_delay", delays["div_delay"]),
        "",
        "pumps, per bit, at each cp_v",
        ("cp_v", *pumps["v"]),
    ]
    for name, key, bits in (("cp_prop_up", "prop_up", 6), ("cp_prop_dn", "prop_dn", 6),
                            ("cp_int_up", "int_up", 5), ("cp_int_dn", "int_dn", 5)):
        if len(pumps[key]) != bits:
            raise ngspice.Failure(f"pump table {key} has {len(pumps[key])} bits, {bits} expected")
        entries += [(name, bit, *pumps[key][bit]) for bit in range(bits)]
    return entries


def measure_blocks(corner):
    """Detector, pumps, filter, presets and start-up at the corner."""
    return {"pumps": blocks.pump_tables(corner), "detector": blocks.detector(corner),
            "filter": blocks.filter_values(corner), "presets": blocks.presets(corner),
            "startup": blocks.startup(corner)["startup_s"]}


# ----------------------------------------------------------------------------
# Loop stage
# ----------------------------------------------------------------------------
def loop_mode(corner, mode, blocks_figures, delays, whole):
    band, estimate = tuning.nearest_band(corner, mode)
    # the gain levels only make the staircase the model bench's own
    presets = blocks_figures["presets"]
    gain = tuning.gain_levels(estimate, presets) if mode == "dual" else ()
    point, codes = tuning.settled_point(corner, mode, band, estimate, presets, gain)
    loads = oscillator_loads(corner, mode, band, point["vtune_i"])
    result = {"band": band, "kp": codes["kp"], "ki": codes["ki"], "trim_dn": codes["dn"],
              "vtune_i_lock_v": point["vtune_i"], "kvi_mhz_v": point["kvi"] / 1e6, "kvp_mhz_v": codes["kvp"] / 1e6,
              "c_vtune_i_ff": loads["c_vtune_i"] * 1e15, "c_vtune_p_ff": loads["c_vtune_p"] * 1e15}

    # whole transistor loop from the lock point, or the settling run and ten transistor cycles
    if whole:
        cycles = int(os.environ.get("LOOP_WHOLE_CYCLES", 0)) or int((WHOLE_STOP - T_RELEASE - 5e-9) / PERIOD)
        start = {"vtune_i": point["vtune_i"], "vtune_p": blocks_figures["presets"]["vcm"]}
        run = transistor_run(corner, mode, band, codes, start, WHOLE_STEP - REF_EDGE / 2 - delays["buffer_delay"],
                             cycles, f"whole_{mode}", WHOLE_MINUTES)
        settled = None
    else:
        start = settled_start(point, codes, blocks_figures["detector"], blocks_figures["filter"]["r_p"],
                              blocks_figures["presets"]["vcm"])
        settled = settle(corner, mode, point, codes, loads, delays, start)
        result |= {key: settled[key] for key in ("phase_error_ps", "phase_drift_ps", "phase_offset_ps",
                                                 "phase_mean_ps", "settle_step_ps", "settle_cpu_s")}

        # fb early by STEP_SHIFT beyond the offset; the source leads the detector by its buffer
        lead = STEP_SHIFT - settled["offset"] - REF_EDGE / 2 - settled["ref_lag"]
        run = transistor_run(corner, mode, band, codes, step_start(settled), lead, STEP_CYCLES, f"step_{mode}",
                             RUN_MINUTES)
    result |= {"step_count_error": run["count_error"], "power_mw": run["power_mw"], "transistor_cpu_s": run["cpu_s"]}
    if "errors" not in run:
        return result

    # the whole run settles in its own last cycles
    errors, rows = run["errors"], run["rows"]
    if whole and len(errors) >= 2 * WINDOW:
        lock = phase.lock_figures(errors, WINDOW)
        result |= lock
        settled = {"offset": lock["phase_mean_ps"] * 1e-12, "mean": run["mean"]}

    # the transistor response against the model's from the same start
    entries = block_entries(corner, blocks_figures, loads, delays)
    entries += [f"band {band} of {mode} mode about the lock point, settled", ("tune_v", *point["points"]),
                (f"tune_{mode}", band, *point["curve"]), ("tune_p_v", *codes["levels"]),
                (f"tune_p_{mode}", band, *codes["curve"])]
    if settled:
        leaks = pump_leaks(blocks_figures["pumps"], codes, settled, blocks_figures["filter"]["r_p"],
                           blocks_figures["detector"]["reset_s"])
        entries += ["pump charge beyond the tables, from the settled loop",
                    ("cp_prop_leak", *[leaks["prop"]] * len(blocks_figures["pumps"]["v"])),
                    ("cp_int_leak", *[leaks["int"]] * len(blocks_figures["pumps"]["v"]))]
        result |= {"prop_leak_ua": leaks["prop"] * 1e6, "int_leak_ua": leaks["int"] * 1e6}
    params = corner.folder / f"{'whole' if whole else 'step'}_{mode}.params"
    params.write_text(param_lines(entries))
    model = model_step(corner, params, mode, band, codes, rows[0]["vi"], rows[0]["vp"], -errors[0], len(errors))
    write_table(corner.folder / f"{'whole' if whole else 'step'}_{mode}.csv", rows, model)
    figures = phase.step_figures(errors, settled["offset"] if settled else 0.0)
    result |= figures
    result["model_error_pct"] = model_difference(errors, model, figures["step_ps"] * 1e-12)
    return result


def loop_stage(corner):
    cpu = ngspice.children_cpu()
    whole = os.environ.get("LOOP_WHOLE") == "1"
    modes = ["dual", "fallback"] if corner.process == "tt" else ["dual"]
    # the model bench's block decks, which the deck runner runs once for both
    # benches; the loop's fixed-code runs never sample the late and early flags
    blocks_figures = measure_blocks(corner)
    blocks_figures["detector"] = {key: value for key, value in blocks_figures["detector"].items()
                                  if key not in ("window_s", "late_threshold_s", "early_threshold_s")}
    delays = divider_delay(corner)

    # the modes are independent runs, side by side when the cores allow
    with ThreadPoolExecutor(max(1, min(len(modes), vco.JOBS))) as pool:
        runs = {mode: pool.submit(loop_mode, corner, mode, blocks_figures, delays, whole) for mode in modes}
        results = {mode: run.result() for mode, run in runs.items()}

    figures = {f"{mode}_{key}": value for mode, result in results.items() for key, value in result.items()}
    worst = {"phase_error_ps": max, "phase_drift_ps": max, "phase_offset_ps": max, "step_count_error": max,
             "step_correction_pct": min, "model_error_pct": max}
    for key, pick in worst.items():
        present = [result[key] for result in results.values() if key in result]
        if len(present) == len(results):
            figures[key] = pick(present)
    figures["power_mw"] = results["dual"]["power_mw"]
    figures["div_delay_ps"] = delays["div_delay"] * 1e12
    figures["cpu_s"] = ngspice.children_cpu() - cpu
    ngspice.report(figures)
    if any("errors" not in result and result.get("step_count_error") for result in results.values()):
        raise ngspice.Failure("feedback edges missing or extra in the transistor run")


# ----------------------------------------------------------------------------
# Model stage
# ----------------------------------------------------------------------------


def noise_entries(pump_noise, oscillators, dividers):
    entries = ["noise, estimates from .noise and the impulse sensitivity function"]
    for mode in tuning.MODES:
        entries.append((f"vco_pn_{mode}", oscillators[mode]["pn_1mhz_dbc"], oscillators[mode]["flicker_corner_hz"]))
    for name, kind in (("cp_prop_noise", "prop"), ("cp_int_noise", "int")):
        entries.append((name, pump_noise[f"{kind}_on_white_a2_per_hz"], pump_noise[f"{kind}_on_flicker_corner_hz"]))
    entries.append(("bias_noise", pump_noise["bias_relative_white_per_hz"], pump_noise["bias_flicker_corner_hz"]))
    entries.append(("div_noise", dividers["div_noise_dbc"]))
    entries.append(("out_noise", dividers["out_noise_dbc"]))
    return entries


def model_stage(corner):
    cpu = ngspice.children_cpu()
    blocks_figures = measure_blocks(corner)
    levels = blocks_figures["presets"]
    delays = divider_delay(corner)

    # the band nearest 4 GHz at vdd/2 in each mode, and the trim in that
    # band with the gain about lock for the spur; the reset runs below add
    # the tables of the bands that the calibration enters
    bands, _, tables = tuning.lock_bands(corner, "model")
    points, trims = {}, {}
    for mode in tuning.MODES:
        band = bands[mode]
        try:
            vtune_i = tuning.table_lock(tuning.TUNE_POINTS, tables[mode][band])
        except ValueError as error:
            raise ngspice.Failure(f"{mode} band {band}: {error}")
        points[mode] = {"band": band, "vtune_i": vtune_i}
        gain = tuning.gain_levels(vtune_i, levels) if mode == "dual" else ()
        _, trims[mode] = tuning.settled_point(corner, mode, band, vtune_i, levels, gain)
    loads = oscillator_loads(corner, "dual", points["dual"]["band"], points["dual"]["vtune_i"])

    # the corner's one noise measurement: both modes at their lock points,
    # and the blocks at the trimmed codes
    with ThreadPoolExecutor(max(1, min(len(tuning.MODES), vco.JOBS))) as pool:
        runs = {mode: pool.submit(noise.analyse, corner, mode, points[mode]["band"], noise.PLAN, "noise",
                                  points[mode]["vtune_i"]) for mode in tuning.MODES}
        oscillators = {mode: run.result() for mode, run in runs.items()}
    pump_noise = blocks.pump_noise(corner, trims["dual"]["kp"], trims["dual"]["ki"])
    dividers = noise.divider_noise(corner)
    noise.write_sources(corner.folder / "noise_sources.csv", oscillators)

    # parameter file, with the tables measured so far
    params = corner.folder / f"model_{corner.name}.params"

    def write(_=None):
        entries = block_entries(corner, blocks_figures, loads, delays)
        entries += ["tuning, vtune_p at vcm; the bands of the walk and of the calibration's search",
                    ("tune_v", *tuning.TUNE_POINTS)]
        for mode in tuning.MODES:
            entries += [(f"tune_{mode}", band, *tables[mode][band]) for band in sorted(tables[mode])]
        entries += ["proportional tuning of the lock band, settled, vtune_i at v_mid",
                    ("tune_p_v", *trims["dual"]["levels"])]
        for mode in tuning.MODES:
            entries.append((f"tune_p_{mode}", points[mode]["band"], *trims[mode]["curve"]))
        entries += noise_entries(pump_noise, oscillators, dividers)
        params.write_text(param_lines(entries))
        return params

    def ramp(mode):
        def one(band):
            table = vco.tuning(corner, mode, [band], tuning.TUNE_POINTS, tag=f"model_{mode}", span=tuning.TUNE_RAMP)
            return [table[(band, v)] for v in tuning.TUNE_POINTS]
        return one

    # the model from reset, with a table for each band that its search enters
    resets = {mode: reset_with_tables(tables[mode], write,
                                      lambda path, mode=mode: run_model(corner, path, "reset", mode, missing=True),
                                      ramp(mode))
              for mode in tuning.MODES}
    write()

    # and about the trimmed point
    figures = {}
    for mode in tuning.MODES:
        reset = resets[mode]
        linear = run_model(corner, params, "linear", mode, "--band", points[mode]["band"],
                           "--kp", trims[mode]["kp"], "--ki", trims[mode]["ki"],
                           "--vtune-i", f"{points[mode]['vtune_i']:.6f}")
        for key, source in (("lock_time_us", reset), ("bandwidth_mhz", linear), ("peaking_db", linear),
                            ("jitter_ps", linear), ("crossover_mhz", linear), ("phase_margin_deg", linear),
                            ("pole_mhz", linear)):
            if key not in source:
                raise ngspice.Failure(f"pll_model printed no {key} in {mode} mode")
            figures[f"{mode}_{key}"] = source[key]
        figures[f"{mode}_pole_over_crossover"] = linear["pole_mhz"] / linear["crossover_mhz"]
        figures[f"{mode}_band"] = points[mode]["band"]
        figures[f"{mode}_tabled_bands"] = len(tables[mode])
        figures[f"{mode}_kp"] = trims[mode]["kp"]
        figures[f"{mode}_ki"] = trims[mode]["ki"]
        figures |= {f"{mode}_model_{key}": reset[key] for key in ("band", "kp", "ki") if key in reset}
    figures |= noise.mode_figures(oscillators)
    figures |= {"div_noise_dbc": dividers["div_noise_dbc"], "out_noise_dbc": dividers["out_noise_dbc"]}

    # reference spur from the transistor ripple at the lock point, with the model's own beside it
    dual, lock = trims["dual"], points["dual"]["vtune_i"]
    kvp = tuning.lock_gain(tuning.gain_levels(lock, levels), dual["more"])
    ripple = blocks.ref_spur(corner, kvp, dual["kp"], dual["ki"], lock, levels["vcm"])
    model_spur = run_model(corner, params, "spur", "dual", "--band", points["dual"]["band"], "--kp", dual["kp"],
                           "--ki", dual["ki"], "--vtune-i", f"{lock:.6f}")
    if "ref_spur_dbc" not in model_spur:
        raise ngspice.Failure("pll_model printed no ref_spur_dbc in its spur scenario")
    figures |= {
        "ref_spur_dbc": ripple["spur_dbc"],
        "model_ref_spur_dbc": model_spur["ref_spur_dbc"],
        "ref_spur_model_minus_transistor_db": model_spur["ref_spur_dbc"] - ripple["spur_dbc"],
        "spur_kvp_mhz_v": kvp / 1e6,
        "spur_ripple_p_mv": ripple["ripple_p_v"] * 1e3,
        "spur_ripple_i_mv": ripple["ripple_i_v"] * 1e3,
        "spur_offset_ps": ripple["offset_s"] * 1e12,
    }

    # detector and pump rows, and what the model was given
    detector = blocks_figures["detector"]
    pumps = blocks_figures["pumps"]
    figures |= {
        "pfd_reset_ps": detector["reset_s"] * 1e12,
        "pfd_offset_ps": detector["offset_s"] * 1e12,
        "cp_prop_mismatch_pct": pumps["prop_mismatch_pct"],
        "cp_int_mismatch_pct": pumps["int_mismatch_pct"],
        "cp_prop_code_sum_error_pct": pumps["prop_code_sum_error_pct"],
        "cp_int_code_sum_error_pct": pumps["int_code_sum_error_pct"],
        "preset_settle_i_ns": levels["settle_i_s"] * 1e9,
        "preset_settle_p_ns": levels["settle_p_s"] * 1e9,
        "startup_us": blocks_figures["startup"] * 1e6,
        "div_delay_ps": delays["div_delay"] * 1e12,
        "c_vtune_i_ff": loads["c_vtune_i"] * 1e15,
        "c_vtune_p_ff": loads["c_vtune_p"] * 1e15,
        "cpu_s": ngspice.children_cpu() - cpu,
    }
    print(f"note = {noise.NOTE}; jitter is an estimate from the same noise")
    for line in noise.replaced_lines(oscillators):
        print(line)
    ngspice.report(figures)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
STAGES = {"loop": loop_stage, "model": model_stage}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in STAGES:
        print(f"usage: loop.py {'|'.join(STAGES)}", file=sys.stderr)
        sys.exit(2)
    ngspice.main(STAGES[sys.argv[1]])
