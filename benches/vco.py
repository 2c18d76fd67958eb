#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py               Oscillator tuning, gain and stress bench
# ----------------------------------------------------------------------------
"""Command bench "vco": tuning curves of both modes, with the divider load.

Frequencies come from 40 cycles of d1 - d2, zero crossing to zero crossing,
after the tuning inputs and the varactor bias have settled. The proportional
points each run from their own start, because the ladder taps take longer
to settle after a step than the local gain can tolerate.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice import Failure, deck, main, report, simulate  # noqa: E402

MODES = {"dual": 0, "fallback": 1}
VTUNE_I = (0.4, 0.9, 1.4)
TRIM_V = 0.4
LOCAL_V = 0.05
F_TARGET = 4.0e9

T_STEP = 5e-12
T_START = 35e-9
SETTLE_S = 12e-9
HOLD_S = 24e-9
CYCLES = 40
JOBS = 2

# bank switch bias as a fraction of vdd, on and off (res_high_po divider in the bank)
BIAS_ON = 0.194
BIAS_OFF = 0.502

RATING_THICK_V = 5.5
RATING_THIN_V = 1.8

TIE = "X{name} vss vss vdd vdd {hi} {lo} sky130_fd_sc_hd__conb_1"

# Thin and thick terminal pairs, as node pairs inside the deck ("0" is ground)
PAIR = [("d1", "0"), ("xv.g1", "0"), ("d1", "xv.g1"),
        ("d2", "0"), ("xv.g2", "0"), ("d2", "xv.g2")]
VARACTORS = [("xv.xcore.vi1", "xv.xcore.wi"), ("xv.xcore.vi2", "xv.xcore.wi")] + [
    (f"xv.xcore.vp{k}{side}", "xv.xcore.wp") for k in range(3) for side in "12"]
MODE_SWITCH = [("xv.xbank.cpm", "mode"), ("xv.xbank.cpm", "0")]
DIVIDER_INPUT = [("xdiv.clkp", "0"), ("xdiv.clkn", "0")]


def drain_switches(bit):
    a, b = f"xv.xbank.da{bit}", f"xv.xbank.db{bit}"
    return [(a, b), (a, f"band{bit}"), (b, f"band{bit}"), (a, "0"), (b, "0")]


def gate_switches(bit):
    a, b = f"xv.xbank.ga{bit}", f"xv.xbank.gb{bit}"
    return [(a, b), (a, f"band{bit}"), (b, f"band{bit}"), (a, "0"), (b, "0")]


THIN = VARACTORS + MODE_SWITCH + DIVIDER_INPUT + [p for bit in range(4) for p in drain_switches(bit) + gate_switches(bit)]
THICK = PAIR


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def ties(codes):
    lines = []
    for net, bit in codes.items():
        hi, lo = (net, f"tie_lo_{net}") if bit else (f"tie_hi_{net}", net)
        lines.append(TIE.format(name=f"tie_{net}", hi=hi, lo=lo))
    return lines


def pwl(levels, start):
    """Hold each level for HOLD_S, with 0.5 ns ramps, after the start-up interval."""
    points = [(0.0, levels[0]), (start + HOLD_S, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        edge = start + k * HOLD_S
        points += [(edge + 0.5e-9, level), (edge + HOLD_S, level)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def difference(name, pair):
    a, b = pair
    return f"let {name} = v({a})" + (f" - v({b})" if b != "0" else "")


def peak_measures(pairs, prefix, start):
    lines = []
    for k, pair in enumerate(pairs):
        lines.append(difference(f"{prefix}{k}", pair))
        lines.append(f"meas tran {prefix}hi{k} max {prefix}{k} from={start:.4e}")
        lines.append(f"meas tran {prefix}lo{k} min {prefix}{k} from={start:.4e}")
    return lines


def fundamental_measures(step):
    """Sine and cosine integrals of the drain and gate differences over the timed cycles."""
    a, b = f"$&ta{step}", f"$&tb{step}"
    lines = [f"let w0 = {2 * CYCLES}*pi/(tb{step}-ta{step})",
             "let gdif = v(xv.g2) - v(xv.g1)"]
    for name, vector in (("d", "vdif"), ("g", "gdif")):
        lines += [f"let {name}s = {vector}*sin(w0*time)", f"let {name}c = {vector}*cos(w0*time)",
                  f"meas tran {name}_sin integ {name}s from={a} to={b}",
                  f"meas tran {name}_cos integ {name}c from={a} to={b}"]
    lines += [f"meas tran d1_max max v(d1) from={a} to={b}", f"meas tran d1_min min v(d1) from={a} to={b}",
              f"meas tran g1_max max v(xv.g1) from={a} to={b}", f"meas tran g1_min min v(xv.g1) from={a} to={b}"]
    return lines


def nodesets(corner, band, bank="xv.xbank"):
    """Starting guesses for the bank switch nodes, which the operating point needs at ff_n40C_1v89."""
    guesses = []
    for bit in range(4):
        level = (BIAS_ON if (band >> bit) & 1 else BIAS_OFF) * corner.vdd
        guesses += [f"v({bank}.{node}{bit})={level:.4f}" for node in ("da", "db", "ga", "gb")]
    return [".nodeset " + " ".join(guesses)]


def oscillator_deck(corner, mode, band, vtune_i, vtune_p, extra_load=None, probes=False, tag="vco", even=False):
    vdd = corner.vdd
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes["mode"] = MODES[mode]
    codes["en"] = 1
    steps = max(len(vtune_i), len(vtune_p))
    vtune_i = list(vtune_i) + [vtune_i[-1]] * (steps - len(vtune_i))
    vtune_p = list(vtune_p) + [vtune_p[-1]] * (steps - len(vtune_p))
    stop = T_START + steps * HOLD_S
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *ties(codes),
        "",
        "* bias, with the tank current through an ammeter",
        "Xbias en iref_cp nb_cml vg_osc itank_bias vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss bias",
        "Vitank itank_bias itank 0",
        "",
        "* tuning inputs are loop filter nodes, driven through a resistor",
        f"Vti vti_src 0 {pwl(vtune_i, T_START)}",
        "Rti vti_src vtune_i 1k",
        f"Vtp vtp_src 0 {pwl(vtune_p, T_START)}",
        "Rtp vtp_src vtune_p 1k",
        "",
        "Xv d1 d2 vtune_i vtune_p vcm band0 band1 band2 band3 mode itank vg_osc vdd vss vco",
        "Xdiv d1 d2 ip in qp qn nb_cml vdd vss div_cml",
        *(extra_load or []),
        *nodesets(corner, band),
        "",
        "* start-up kick and even-mode probe",
        "Ikick 0 d1 PULSE(0 1m 0.1n 20p 20p 100p 1)",
        "Icm1 0 d1 DC 0 AC 1",
        "Icm2 0 d2 DC 0 AC 1",
        "",
        ".control",
        "set num_threads=1",
    ]
    if even:
        # A deck solves one operating point only. At ff_n40C_1v89 a second solve in the same run
        # can flag a singular matrix at a varactor's internal node while source stepping.
        lines += ["ac lin 401 3g 13g", f"wrdata {tag}_even.txt mag(v(d1)+v(d2))", ".endc"]
        return deck(corner, f"* vco {mode} band {band} even mode", "\n".join(lines), includes=["cells/vco.sp"])
    lines += [f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}",
              "let vdif = v(d1) - v(d2)"]
    for k in range(steps):
        begin = T_START + k * HOLD_S + SETTLE_S
        lines.append(f"meas tran ta{k} when vdif=0 rise=1 from={begin:.4e}")
        lines.append(f"meas tran tb{k} when vdif=0 rise={CYCLES + 1} from={begin:.4e}")
    if probes:
        lines += peak_measures(THICK, "hv", T_START)
        lines += peak_measures(THIN, "lv", T_START)
        lines.append(f"meas tran itank_avg avg i(Vitank) from={T_START:.4e}")
        lines += fundamental_measures(steps // 2)
    lines.append(".endc")
    body = "\n".join(lines)
    return deck(corner, f"* vco {mode} band {band}", body, includes=["cells/vco.sp"])


# ----------------------------------------------------------------------------
# Waveform analysis
# ----------------------------------------------------------------------------
def even_peak(path, f0):
    """Frequency of the largest even-mode drain impedance between 1.4 f0 and 3 f0."""
    best = None
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            f, z = float(words[0]), float(words[1])
            if 1.4 * f0 <= f <= 3.0 * f0 and (best is None or z > best[1]):
                best = (f, z)
    if best is None:
        raise Failure(f"{path}: no even-mode data")
    return best[0]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def frequencies(values, steps, name):
    out = []
    for k in range(steps):
        span = values[f"tb{k}"] - values[f"ta{k}"]
        if not span > 0:
            raise Failure(f"{name}: no whole cycles in step {k}")
        out.append(CYCLES / span)
    return out


def gate_gain(values, name):
    """Gate over drain fundamental, from the sine and cosine integrals of the two differences."""
    drain = math.hypot(values["d_sin"], values["d_cos"])
    gate = math.hypot(values["g_sin"], values["g_cos"])
    if not drain > 0:
        raise Failure(f"{name}: no drain swing")
    return gate / drain


def run_band(corner, mode, band, vtune_i, vtune_p, extra_load=None, probes=False, tag="vco"):
    name = f"{tag}_{mode}_b{band}"
    text = oscillator_deck(corner, mode, band, vtune_i, vtune_p, extra_load, probes, name)
    if probes:
        simulate(corner, f"{name}_even", oscillator_deck(corner, mode, band, vtune_i[1:2], vtune_p, extra_load, False, name, True))
    steps = max(len(vtune_i), len(vtune_p))
    expect = [f"ta{k}" for k in range(steps)] + [f"tb{k}" for k in range(steps)]
    _, values = simulate(corner, name, text, minutes=20, expect=expect)
    result = {"f": frequencies(values, steps, name)}
    if probes:
        middle = steps // 2
        f0 = result["f"][middle]
        result["gain"] = gate_gain(values, name)
        result["drain_pp"] = values["d1_max"] - values["d1_min"]
        result["gate_pp"] = values["g1_max"] - values["g1_min"]
        result["even_ratio"] = even_peak(corner.folder / f"{name}_even.txt", f0) / (2 * f0)
        result["itank"] = abs(values["itank_avg"])
        result["thick"] = max(max(abs(values[f"hvhi{k}"]), abs(values[f"hvlo{k}"])) for k in range(len(THICK)))
        result["thin"] = max(max(abs(values[f"lvhi{k}"]), abs(values[f"lvlo{k}"])) for k in range(len(THIN)))
    return result


def tuning(corner, mode, bands, vtune_i_points, extra_load=None, tag="vco"):
    """{(band, vtune_i): frequency in Hz} with vtune_p at vcm."""
    vcm = corner.vdd / 2
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {band: pool.submit(run_band, corner, mode, band, list(vtune_i_points), [vcm], extra_load, False, tag)
                for band in bands}
        return {(band, v): f for band, run in runs.items() for v, f in zip(vtune_i_points, run.result()["f"])}


def sweep_mode(corner, mode, pool):
    vcm = corner.vdd / 2
    runs = {band: pool.submit(run_band, corner, mode, band, list(VTUNE_I), [vcm], None, True) for band in range(16)}
    return {band: run.result() for band, run in runs.items()}


def proportional_gain(corner, mode, band, pool):
    """Chord over vcm +- TRIM_V and local slope over vcm +- LOCAL_V, each point from its own start."""
    vcm = corner.vdd / 2
    levels = [vcm - TRIM_V, vcm - LOCAL_V, vcm + LOCAL_V, vcm + TRIM_V]
    runs = [pool.submit(run_band, corner, mode, band, [0.9], [level], None, False, f"vco_kvp{k}")
            for k, level in enumerate(levels)]
    low, minus, plus, high = (run.result()["f"][0] for run in runs)
    return (high - low) / (2 * TRIM_V), (plus - minus) / (2 * LOCAL_V)


def figures_for(mode, bands, chord, local):
    lo, mid, hi = 0, 1, 2
    f = {band: bands[band]["f"] for band in bands}
    overlap = min(f[band + 1][hi] - f[band][lo] for band in range(15))
    spans = [f[band][hi] - f[band][lo] for band in range(16)]
    near = min(range(16), key=lambda band: abs(f[band][mid] - F_TARGET))
    worst_even = max((bands[band]["even_ratio"] for band in range(16)), key=lambda r: abs(r - 1))
    return {
        f"{mode}_fmin_ghz": f[15][lo] / 1e9,
        f"{mode}_fmax_ghz": f[0][hi] / 1e9,
        f"{mode}_overlap_mhz": overlap / 1e6,
        f"{mode}_band_4ghz": near,
        f"{mode}_kvi_mhz_v": spans[near] / 1e6,
        f"{mode}_kvi_min_span_mhz": min(spans) / 1e6,
        f"{mode}_kvp_chord_mhz_v": chord / 1e6,
        f"{mode}_kvp_local_mhz_v": local / 1e6,
        f"{mode}_kvp_chord_error_pct": 100 * (chord / local - 1),
        f"{mode}_gate_gain": bands[near]["gain"],
        f"{mode}_gate_gain_min": min(bands[band]["gain"] for band in range(16)),
        f"{mode}_gate_gain_max": max(bands[band]["gain"] for band in range(16)),
        f"{mode}_even_over_2f0_worst": worst_even,
        f"{mode}_drain_swing_v": bands[near]["drain_pp"],
        f"{mode}_gate_swing_v": bands[near]["gate_pp"],
        f"{mode}_itank_ma": bands[near]["itank"] * 1e3,
        f"{mode}_peak_thick_v": max(bands[band]["thick"] for band in range(16)),
        f"{mode}_peak_thin_v": max(bands[band]["thin"] for band in range(16)),
    }


def write_log(corner, mode, bands):
    lines = ["band  f_0v4_ghz  f_0v9_ghz  f_1v4_ghz  kvi_mhz_v  gain  even_over_2f0  drain_pp_v  gate_pp_v"]
    for band in range(16):
        r = bands[band]
        f = [x / 1e9 for x in r["f"]]
        lines.append(f"{band:4d}  {f[0]:9.4f}  {f[1]:9.4f}  {f[2]:9.4f}  {(r['f'][2] - r['f'][0]) / 1e6:9.1f}"
                     f"  {r['gain']:4.2f}  {r['even_ratio']:13.3f}  {r['drain_pp']:10.3f}  {r['gate_pp']:9.3f}")
    (corner.folder / f"vco_{mode}_bands.txt").write_text("\n".join(lines) + "\n")


def bench(corner):
    figures = {}
    with ThreadPoolExecutor(JOBS) as pool:
        sweeps = {mode: sweep_mode(corner, mode, pool) for mode in MODES}
        for mode, bands in sweeps.items():
            write_log(corner, mode, bands)
            near = min(range(16), key=lambda band: abs(bands[band]["f"][1] - F_TARGET))
            chord, local = proportional_gain(corner, mode, near, pool)
            figures.update(figures_for(mode, bands, chord, local))
    figures["rating_thick_v"] = RATING_THICK_V
    figures["rating_thin_v"] = max(RATING_THIN_V, corner.vdd)
    report(figures)


if __name__ == "__main__":
    main(bench)
