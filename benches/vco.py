#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py               Oscillator tuning, technique and stress bench
# ----------------------------------------------------------------------------
"""Command bench "vco": tuning curves of both modes and the figures of the tank.

Each band runs once in each mode while vtune_i ramps up through the whole
tuning range. The varactor gate nodes lag a ramp by a few nanoseconds, so
every timed window of CYCLES cycles is placed on the tuning curve at its
equivalent static vtune_i, the bias of the integral varactor less its mean
voltage over that window. In a settled run the two are equal, because no
direct current flows through the bias resistor. The curve is then
interpolated onto the 0.1 V grid. The proportional curve is taken the same
way on vtune_p.

A ramp still reads low against held levels: in band 5 at tt_27C_1v80 it gave
3.4, 8.6 and 5.4 MHz less than a settled run at 0.5, 0.84 and 1.2 V, and half
that at half the ramp rate. The integral varactor's displacement current moves
the ladder taps that bias the proportional varactors by about 20 mV, which the
equivalent voltage does not see. A bench that needs the lock point to a few
MHz holds each level instead (oscillator_deck).

The waveform figures (swing, clipping, second harmonic, gate gain) come from
one run a mode in the band nearest 4 GHz with both tuning inputs at vcm. The
even-mode resonance comes from an AC run of the passive tank, with the bias
disabled so that the pair is off and only its capacitance loads the tank. The
common-mode response can also peak near f0, below the window, so the even-mode
figure is the highest local peak inside the window, never its edge.
"""
import csv
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice import ROOT, Failure, deck, main, report, simulate  # noqa: E402

MODES = {"dual": 0, "fallback": 1}
GRID = tuple(round(0.4 + 0.1 * k, 1) for k in range(11))
F_TARGET = 4.0e9
CLIP_V = 0.2
RATING_THICK_V = 5.5

# ----------------------------------------------------------------------------
# Time base
# ----------------------------------------------------------------------------
T_STEP       = 5e-12          # 50 steps a cycle
T_START      = 8e-9           # start-up at the first ramp level
T_WINDOW     = 1.6e-9         # one timed window, 0.1 V of ramp
CYCLES       = 5              # cycles timed in a window
RAMP_I       = (0.2, 1.85)    # beyond the grid, because the varactor nodes lag
RAMP_P       = (-0.6, 0.9)    # about vcm
HOLD_S       = 24e-9          # level time of the staircase deck kept for other benches
SETTLE_S     = 12e-9
PROBE_RUN    = 14e-9          # waveform run: start-up, then the last PROBE_SAVE saved
PROBE_SAVE   = 2.6e-9
PROBE_CYCLES = 8
JOBS         = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 2

# ----------------------------------------------------------------------------
# Netlist names
# ----------------------------------------------------------------------------
# Xv is cells/vco.sp and Xdiv the divider that loads it. Each varactor is
# named by its gate node, its well and the node that biases its gate.
INTEGRAL     = ("xv.xcore.vi1", "xv.xcore.wi", "xv.xcore.vbmid")
PROPORTIONAL = ("xv.xcore.vp11", "xv.xcore.wp", "xv.xcore.vbmid")
TANK_CELLS   = [("xv.xcore", "vco_core"), ("xv.xbank", "bank")]
DIVIDER_PINS = ["xdiv.clkp", "xdiv.clkn"]     # thin-oxide gates behind the divider's MIMs
THIN_MODELS  = ("cap_var_lvt", "nfet_01v8", "pfet_01v8")
THICK_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Differential drain swing below which a timed window has no oscillation to
# time: a decayed residue still crosses zero, at the frequency of whatever
# rings last, and must never read as a tuning point
SWING_FLOOR_V = 0.05

# Start kick of the gates about their bias. A larger kick drives tens of
# milliamperes through the gate coil at t = 0, and the operating point with it
# has failed on the varactor model ("out of range for cosh").
KICK_V        = 0.06

TIE = "X{name} vss vss vdd vdd {hi} {lo} sky130_fd_sc_hd__conb_1"

# Varactor gate taps of the core's ladder as fractions of vdd
LADDER = {"vbhi": 0.78, "vbmid": 0.6, "vblo": 0.42}
VARACTOR_TAPS = {"vi": "vbmid", "vp0": "vblo", "vp1": "vbmid", "vp2": "vbhi"}


# ----------------------------------------------------------------------------
# Stress pairs from the cell netlists
# ----------------------------------------------------------------------------
def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise Failure(f"{path}: no subcircuit {name}")
    return match.group(1).split()


def device_pairs(text, prefix, ports):
    """Terminal pairs of every kit transistor and varactor in one subcircuit, by rating class.

    ports maps the subcircuit's port names to the deck's nets. A node that
    is not a port becomes prefix.node, and vss becomes ground.
    """
    def net(node):
        node = node.lower()
        if node in ports:
            node = ports[node]
        elif node != "0":
            node = f"{prefix}.{node}"
        return "0" if node in ("vss", "0") else node

    pairs = {"thin": [], "thick": []}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kind = model.removeprefix("sky130_fd_pr__")
        nodes = [net(n) for n in words[1:words.index(model)]]
        if kind.startswith("cap_var"):
            terminals = [(nodes[0], nodes[1])]
        elif kind.startswith(("nfet", "pfet")):
            d, g, s, b = nodes
            terminals = [(g, d), (g, s), (g, b), (d, s), (d, b), (s, b)]
        else:
            continue
        group = "thin" if kind.startswith(THIN_MODELS) else "thick" if kind.startswith(THICK_MODELS) else None
        if group is None:
            raise Failure(f"{prefix}: {kind} has no voltage rating in this bench")
        for a, b in terminals:
            if a != b and (a, b) not in pairs[group] and (b, a) not in pairs[group]:
                pairs[group].append((a, b))
    return pairs


def stress_pairs():
    """Thin and thick terminal pairs of the core, the bank and the divider input."""
    vco_text = (ROOT / "cells" / "vco.sp").read_text()
    vco_ports = subckt_ports(ROOT / "cells" / "vco.sp", "vco")
    deck_nets = ["d1", "d2", "vtune_i", "vtune_p", "vcm", "band0", "band1", "band2", "band3", "mode", "itank",
                 "vg_osc", "vdd", "vss"]
    outer = dict(zip([p.lower() for p in vco_ports], deck_nets))
    pairs = {"thin": [(pin, "0") for pin in DIVIDER_PINS], "thick": []}
    for prefix, cell in TANK_CELLS:
        instance = re.search(rf"^X{prefix.split('.')[-1][1:]}\s+(.*?)\s+{cell}\s*$", vco_text, re.M | re.I)
        if not instance:
            raise Failure(f"cells/vco.sp: no instance of {cell}")
        inner = [outer.get(n.lower(), f"xv.{n.lower()}") for n in instance.group(1).split()]
        ports = dict(zip([p.lower() for p in subckt_ports(ROOT / "cells" / f"{cell}.sp", cell)], inner))
        found = device_pairs((ROOT / "cells" / f"{cell}.sp").read_text(), prefix, ports)
        for group in pairs:
            pairs[group] += [p for p in found[group] if p not in pairs[group]]
    return pairs


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def ties(codes):
    lines = []
    for net, bit in codes.items():
        hi, lo = (net, f"tie_lo_{net}") if bit else (f"tie_hi_{net}", net)
        lines.append(TIE.format(name=f"tie_{net}", hi=hi, lo=lo))
    return lines


def nodesets(corner, band, mode, bank="xv.xbank"):
    """Starting guesses for the high-impedance nodes of the bank and of the varactors beside it.

    Without the varactor guesses the operating point has failed on the
    varactor model ("out of range for cosh") in some bands.
    """
    vdd = corner.vdd
    core = bank.removesuffix("xbank") + "xcore"
    guesses = [f"v({bank}.cpm)={0.0 if MODES[mode] else vdd:.4f}"]
    for bit in range(4):
        on = (band >> bit) & 1
        guesses += [f"v({bank}.{node}{bit})={0.0 if on else vdd:.4f}" for node in ("da", "db", "ga", "gb", "nb")]
    for gate, tap in VARACTOR_TAPS.items():
        guesses += [f"v({core}.{gate}{side})={LADDER[tap] * vdd:.4f}" for side in (1, 2)]
    guesses += [f"v({core}.{well})={vdd / 2:.4f}" for well in ("wi", "wp")]
    return [".nodeset " + " ".join(guesses)]


GATE_BIAS = {}
GATE_BIAS_LOCK = threading.Lock()


def gate_bias(corner):
    """Operating point of vg_osc at the corner, from the bias cell with the oscillator on it.

    The start kick is centred on it. vg_osc sits behind a 2 Mohm filter, so a
    kick about any other level holds the gates there for microseconds, and
    with high passives a table value starved the pair into triode.
    """
    with GATE_BIAS_LOCK:
        if corner.name not in GATE_BIAS:
            vcm = corner.vdd / 2
            lines = circuit(corner, "dual", 0, f"DC {vcm:.4f}", f"DC {vcm:.4f}", kick=False)
            lines += [".control", "set num_threads=1", "op", "let gate_bias = v(vg_osc)", "print gate_bias", ".endc"]
            _, values = simulate(corner, "gate_bias", deck(corner, "* vco gate bias", "\n".join(lines),
                                                             includes=["cells/vco.sp"]),
                                 minutes=5, expect=["gate_bias"])
            GATE_BIAS[corner.name] = operating_bias(values["gate_bias"], corner.vdd)
        return GATE_BIAS[corner.name]


def operating_bias(value, vdd):
    """A gate bias read from the operating point, which must lie inside the supply."""
    if not 0.3 * vdd < value < vdd:
        raise Failure(f"gate bias {value:.4f} V at vdd {vdd:.2f} V: the bias cell did not start")
    return value


def start_lines(instance, corner):
    """.ic lines that start the oscillator within a few cycles inside a larger deck.

    The gates are held apart about their bias through the operating point,
    so the gate coil carries a current at t = 0 that rings the tank up at
    once. Their mean is the bias itself, which leaves vg_osc undisturbed.
    """
    bias = gate_bias(corner)
    return [f".ic v({instance}.g1)={bias + KICK_V:.4f} v({instance}.g2)={bias - KICK_V:.4f}"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def levels_pwl(levels, start):
    """Hold each level for HOLD_S, with 0.5 ns ramps, after the start-up interval."""
    points = [(0.0, levels[0]), (start + HOLD_S, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        edge = start + k * HOLD_S
        points += [(edge + 0.5e-9, level), (edge + HOLD_S, level)]
    return pwl(points)


def ramp(span, windows):
    """Source points: hold at the start for T_START, then a linear ramp over the windows."""
    low, high = span
    return [(0.0, low), (T_START, low), (T_START + windows * T_WINDOW, high)]


def codes_for(band, mode, enable=1):
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes["mode"] = MODES[mode]
    codes["en"] = enable
    return codes


def circuit(corner, mode, band, vtune_i, vtune_p, extra_load=None, enable=1, kick=True):
    """The oscillator with its bias and divider load; vtune_i and vtune_p are source values."""
    return [
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
        *ties(codes_for(band, mode, enable)),
        "",
        "* bias, with the tank current through an ammeter",
        "Xbias en iref_cp nb_cml vg_osc itank_bias vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss bias",
        "Vitank itank_bias itank 0",
        "",
        "* tuning inputs are loop filter nodes, driven through a resistor",
        f"Vti vti_src 0 {vtune_i}",
        "Rti vti_src vtune_i 1k",
        f"Vtp vtp_src 0 {vtune_p}",
        "Rtp vtp_src vtune_p 1k",
        "",
        "Xv d1 d2 vtune_i vtune_p vcm band0 band1 band2 band3 mode itank vg_osc vdd vss vco",
        "Xdiv d1 d2 ip in qp qn nb_cml vdd vss div_cml",
        *(extra_load or []),
        *nodesets(corner, band, mode),
        *(start_lines("xv", corner) if kick else []),
    ]


def oscillator_deck(corner, mode, band, vtune_i, vtune_p, extra_load=None, tag="vco"):
    """Staircase deck: each tuning level held for HOLD_S, CYCLES * 8 cycles timed near the end of each."""
    steps = max(len(vtune_i), len(vtune_p))
    vtune_i = list(vtune_i) + [vtune_i[-1]] * (steps - len(vtune_i))
    vtune_p = list(vtune_p) + [vtune_p[-1]] * (steps - len(vtune_p))
    stop = T_START + steps * HOLD_S
    lines = circuit(corner, mode, band, levels_pwl(vtune_i, T_START), levels_pwl(vtune_p, T_START), extra_load)
    lines += [".control", "set num_threads=1", f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}",
              "let vdif = v(d1) - v(d2)"]
    for k in range(steps):
        begin = T_START + k * HOLD_S + SETTLE_S
        lines.append(f"meas tran ta{k} when vdif=0 rise=1 from={begin:.4e}")
        lines.append(f"meas tran tb{k} when vdif=0 rise={8 * CYCLES + 1} from={begin:.4e}")
    lines.append(".endc")
    return deck(corner, f"* vco {mode} band {band} {tag}", "\n".join(lines), includes=["cells/vco.sp"])


def window_measures(count, varactor):
    """Crossings, equivalent tuning voltage and gate gain integrals of each timed window."""
    gate, well, bias = varactor
    lines = ["let vdif = v(d1) - v(d2)", "let gdif = v(xv.g2) - v(xv.g1)",
             f"let vvar = v({gate}) - v({well})"]
    for k in range(count):
        begin = T_START + k * T_WINDOW
        a, b = f"$&ta{k}", f"$&tb{k}"
        lines += [f"meas tran ta{k} when vdif=0 rise=1 from={begin:.4e}",
                  f"meas tran tb{k} when vdif=0 rise={CYCLES + 1} from={begin:.4e}",
                  f"meas tran var{k} avg vvar from={a} to={b}",
                  f"meas tran bias{k} avg v({bias}) from={a} to={b}",
                  f"let w{k} = 2*pi*{CYCLES}/(tb{k}-ta{k})"]
        for name, vector in (("d", "vdif"), ("g", "gdif")):
            for part, function in (("s", "sin"), ("c", "cos")):
                lines += [f"let {name}{part}{k} = {vector}*{function}(w{k}*time)",
                          f"meas tran {name}_{function}{k} integ {name}{part}{k} from={a} to={b}"]
    return lines


def peak_measures(pairs, prefix, start, stop):
    lines = []
    for k, (a, b) in enumerate(pairs):
        expression = f"v({a})" + (f" - v({b})" if b != "0" else "")
        lines += [f"let {prefix}{k} = {expression}",
                  f"meas tran {prefix}hi{k} max {prefix}{k} from={start:.4e} to={stop:.4e}",
                  f"meas tran {prefix}lo{k} min {prefix}{k} from={start:.4e} to={stop:.4e}"]
    return lines


def sweep_deck(corner, mode, band, which, extra_load=None, tag="vco", pairs=None, span=None):
    """One ramp of vtune_i (which "i") or vtune_p (which "p") with timed windows along it."""
    vcm = corner.vdd / 2
    span = span or (RAMP_I if which == "i" else (vcm + RAMP_P[0], vcm + RAMP_P[1]))
    count = round((span[1] - span[0]) / 0.1)
    points = ramp(span, count)
    held = pwl([(0.0, vcm)])
    vtune_i, vtune_p = (pwl(points), held) if which == "i" else (held, pwl(points))
    stop = T_START + count * T_WINDOW + 1.5e-9
    lines = circuit(corner, mode, band, vtune_i, vtune_p, extra_load)
    lines += [".control", "set num_threads=1", f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}"]
    lines += window_measures(count, INTEGRAL if which == "i" else PROPORTIONAL)
    if pairs:
        # stress is read while the ramp lies within the supply, since no pump drives a tuning node beyond it
        reach = 1.0 if span[1] <= corner.vdd else (corner.vdd - span[0]) / (span[1] - span[0])
        start, end = T_START, T_START + reach * count * T_WINDOW
        lines += peak_measures(pairs["thick"], "hv", start, end) + peak_measures(pairs["thin"], "lv", start, end)
    lines.append(".endc")
    return deck(corner, f"* vco {mode} band {band} {which} ramp", "\n".join(lines), includes=["cells/vco.sp"]), count


def probe_deck(corner, mode, band, name):
    """Both tuning inputs at vcm; the last PROBE_SAVE of the run is kept and one stretch written out."""
    vcm = corner.vdd / 2
    lines = circuit(corner, mode, band, f"DC {vcm:.4f}", f"DC {vcm:.4f}")
    begin = PROBE_RUN - PROBE_SAVE + 0.05e-9
    a, b = "$&ta", "$&tb"
    lines += [".control", "set num_threads=1",
              f"tran {T_STEP:.3e} {PROBE_RUN:.4e} {PROBE_RUN - PROBE_SAVE:.4e} {T_STEP:.3e}",
              "let vdif = v(d1) - v(d2)", "let gdif = v(xv.g2) - v(xv.g1)",
              f"meas tran ta when vdif=0 rise=1 from={begin:.4e}",
              f"meas tran tb when vdif=0 rise={PROBE_CYCLES + 1} from={begin:.4e}",
              f"let w0 = 2*pi*{PROBE_CYCLES}/(tb-ta)"]
    for name_, vector, harmonic in (("d", "vdif", 1), ("g", "gdif", 1), ("h1", "v(d1)", 1), ("h2", "v(d1)", 2)):
        for function in ("sin", "cos"):
            lines += [f"let {name_}_{function}_v = {vector}*{function}({harmonic}*w0*time)",
                      f"meas tran {name_}_{function} integ {name_}_{function}_v from={a} to={b}"]
    lines += [f"let low = v(d1) lt {CLIP_V}",
              f"meas tran low_time integ low from={a} to={b}",
              f"meas tran d_min min v(d1) from={a} to={b}", f"meas tran d_max max v(d1) from={a} to={b}",
              f"meas tran g_min min v(xv.g1) from={a} to={b}", f"meas tran g_max max v(xv.g1) from={a} to={b}",
              f"meas tran itank_avg avg i(Vitank) from={a} to={b}",
              f"wrdata vco_{mode}_wave.txt v(d1) v(d2) v(xv.g1) v(xv.g2)", ".endc"]
    return deck(corner, f"* vco {mode} band {band} waveform", "\n".join(lines), includes=["cells/vco.sp"])


def even_deck(corner, mode, band, name):
    """Passive tank with the bias disabled, driven in common mode at both drains."""
    vcm = corner.vdd / 2
    lines = circuit(corner, mode, band, f"DC {vcm:.4f}", f"DC {vcm:.4f}", enable=0, kick=False)
    lines += ["Icm1 0 d1 DC 0 AC 1", "Icm2 0 d2 DC 0 AC 1",
              ".control", "set num_threads=1", "ac lin 801 4g 14g", f"wrdata {name}_even.txt mag(v(d1)+v(d2))", ".endc"]
    return deck(corner, f"* vco {mode} band {band} even mode", "\n".join(lines), includes=["cells/vco.sp"])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def window_points(values, count):
    """(equivalent tuning voltage, frequency, gate gain) of each timed window."""
    points = []
    for k in range(count):
        span = values[f"tb{k}"] - values[f"ta{k}"]
        if not span > 0:
            raise Failure(f"window {k}: no whole cycles")
        swing = window_swing(values[f"d_sin{k}"], values[f"d_cos{k}"], span)
        if swing < SWING_FLOOR_V:
            raise Failure(f"window {k}: drain swing {swing * 1e3:.3g} mV is below {SWING_FLOOR_V * 1e3:.0f} mV, "
                          "so the oscillation has died")
        gain = gate_gain({key: values[f"{key}{k}"] for key in ("d_sin", "d_cos", "g_sin", "g_cos")}, f"window {k}")
        points.append((values[f"bias{k}"] - values[f"var{k}"], CYCLES / span, gain))
    return points


def window_swing(sine, cosine, span):
    """Amplitude of the differential drain fundamental, from its integrals over whole cycles."""
    return 2 * math.hypot(sine, cosine) / span


def interpolate(points, at, what="curve"):
    """Linear interpolation of (x, y) points at x = at; at must lie inside the points."""
    ordered = sorted(points)
    xs = [p[0] for p in ordered]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise Failure(f"{what}: equivalent tuning voltages are not monotonic")
    if not xs[0] <= at <= xs[-1]:
        raise Failure(f"{what}: {at:.3f} V lies outside {xs[0]:.3f} to {xs[-1]:.3f} V")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= at <= x1:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)


def curve(points, levels, what="curve"):
    """Frequencies and gate gains at the given tuning levels from the windows of one ramp."""
    frequency = [interpolate([(v, f) for v, f, _ in points], level, what) for level in levels]
    gain = [interpolate([(v, g) for v, _, g in points], level, what) for level in levels]
    return frequency, gain


def gate_gain(values, name):
    """Gate over drain fundamental, from the sine and cosine integrals of the two differences."""
    drain = math.hypot(values["d_sin"], values["d_cos"])
    gate = math.hypot(values["g_sin"], values["g_cos"])
    if not drain > 0:
        raise Failure(f"{name}: no drain swing")
    return gate / drain


def second_harmonic(values, name):
    """Drain second harmonic over the fundamental, from integrals over whole cycles."""
    first = math.hypot(values["h1_sin"], values["h1_cos"])
    second = math.hypot(values["h2_sin"], values["h2_cos"])
    if not first > 0:
        raise Failure(f"{name}: no drain fundamental")
    return second / first


def clip_fraction(low_time, start, stop, name):
    """Share of the timed span with the drain within CLIP_V of ground."""
    span = stop - start
    if not span > 0:
        raise Failure(f"{name}: empty timed span")
    share = low_time / span
    if not -1e-9 <= share <= 1 + 1e-9:
        raise Failure(f"{name}: time below {CLIP_V} V is {share:.3f} of the span")
    return min(max(share, 0.0), 1.0)


def even_peak(path, f0):
    """Frequency of the highest local peak of the even-mode drain impedance between 1.4 f0 and 3 f0."""
    points = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            points.append((float(words[0]), float(words[1])))
    peaks = [b for a, b, c in zip(points, points[1:], points[2:])
             if 1.4 * f0 <= b[0] <= 3.0 * f0 and b[1] > a[1] and b[1] >= c[1]]
    if not peaks:
        raise Failure(f"{path}: no even-mode peak between {1.4 * f0 / 1e9:.2f} and {3 * f0 / 1e9:.2f} GHz")
    return max(peaks, key=lambda point: point[1])[0]


def peak(values, prefix, count):
    """Largest magnitude over the pairs of one class."""
    if count == 0:
        return 0.0
    return max(max(abs(values[f"{prefix}hi{k}"]), abs(values[f"{prefix}lo{k}"])) for k in range(count))


def rating_ratio(peaks, rating):
    """Worst peak over the rating, across the modes given."""
    if not rating > 0:
        raise Failure(f"rating {rating} is not positive")
    return max(peaks) / rating


def nearest_band(mid):
    """Band whose frequency at vcm is nearest F_TARGET."""
    return min(mid, key=lambda band: abs(mid[band] - F_TARGET))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_band(corner, mode, band, which="i", levels=GRID, extra_load=None, tag="vco", pairs=None, span=None):
    """One ramp of vtune_i or vtune_p in one band: frequencies and gate gains at the levels.

    Returns {"f": [...], "gain": [...], "points": windows, "cpu_s": s} and,
    with pairs, the peak terminal voltage of each class as "thick" and "thin".
    """
    name = f"{tag}_{mode}_b{band}_{which}"
    text, count = sweep_deck(corner, mode, band, which, extra_load, name, pairs, span)
    expect = [f"{key}{k}" for k in range(count) for key in ("ta", "tb", "var", "bias")]
    _, values = simulate(corner, name, text, minutes=20, expect=expect)
    points = window_points(values, count)
    frequency, gain = curve(points, levels, f"{name}")
    result = {"f": frequency, "gain": gain, "points": points, "cpu_s": values["ngspice_cpu_s"]}
    if pairs:
        result["thick"] = peak(values, "hv", len(pairs["thick"]))
        result["thin"] = peak(values, "lv", len(pairs["thin"]))
    return result


def tuning(corner, mode, bands, points, extra_load=None, tag="vco", span=None):
    """{(band, vtune_i): frequency in Hz} with vtune_p at vcm; span narrows the ramp to the points."""
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {band: pool.submit(run_band, corner, mode, band, "i", list(points), extra_load, tag, None, span)
                for band in bands}
        return {(band, v): f for band, run in runs.items() for v, f in zip(points, run.result()["f"])}


def proportional_curve(corner, mode, band, levels, tag="vco_kvp"):
    """Frequency at each vtune_p level, with vtune_i at the corner's vdd/2."""
    return run_band(corner, mode, band, "p", list(levels), tag=tag)["f"]


def probe(corner, mode, band):
    """Waveform figures with both tuning inputs at vcm."""
    name = f"vco_{mode}_probe"
    expect = ["ta", "tb", "low_time", "d_min", "d_max", "g_min", "g_max", "itank_avg"]
    _, values = simulate(corner, name, probe_deck(corner, mode, band, name), minutes=10, expect=expect)
    return {
        "f": PROBE_CYCLES / (values["tb"] - values["ta"]),
        "gain": gate_gain(values, name),
        "h2": second_harmonic(values, name),
        "clip": clip_fraction(values["low_time"], values["ta"], values["tb"], name),
        "drain": (values["d_min"], values["d_max"]),
        "gate": (values["g_min"], values["g_max"]),
        "itank": abs(values["itank_avg"]),
        "cpu_s": values["ngspice_cpu_s"],
    }


def even_ratio(corner, mode, band, f0):
    name = f"vco_{mode}_b{band}"
    _, values = simulate(corner, f"{name}_ac", even_deck(corner, mode, band, name), minutes=10)
    return even_peak(corner.folder / f"{name}_even.txt", f0) / (2 * f0), values["ngspice_cpu_s"]


def write_curves(corner, mode, sweeps):
    with open(corner.folder / f"vco_{mode}_curves.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["band", *(f"f_{v:.1f}v_hz" for v in GRID)])
        for band in range(16):
            writer.writerow([band, *(f"{f:.6e}" for f in sweeps[band]["f"])])


def write_cycle(corner, mode, f0):
    """One cycle of d1, d2, g1 and g2 from the waveform run, from a rising d1 - d2 crossing."""
    path = corner.folder / f"vco_{mode}_wave.txt"
    rows = []
    for line in path.read_text().splitlines():
        words = [float(w) for w in line.split()]
        if len(words) >= 8:
            rows.append((words[0], words[1], words[3], words[5], words[7]))
    start = next((a[0] for a, b in zip(rows, rows[1:]) if a[1] - a[2] < 0 <= b[1] - b[2]), None)
    if start is None:
        raise Failure(f"{path}: no rising crossing of d1 - d2")
    cycle = [r for r in rows if start <= r[0] <= start + 1 / f0]
    with open(corner.folder / f"vco_{mode}_cycle.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["t_ps", "d1_v", "d2_v", "g1_v", "g2_v"])
        for t, *volts in cycle:
            writer.writerow([f"{(t - start) * 1e12:.3f}", *(f"{v:.5f}" for v in volts)])


def mode_figures(mode, sweeps, probe_result, near, chord, local, evens):
    """Figures of one mode. evens holds the even-mode ratio of every band measured."""
    f = {band: sweeps[band]["f"] for band in sweeps}
    lo, hi, mid = 0, len(GRID) - 1, GRID.index(0.9)
    spans = [f[band][hi] - f[band][lo] for band in range(16)]
    figures = {
        f"{mode}_fmin_ghz": min(f[band][lo] for band in range(16)) / 1e9,
        f"{mode}_fmax_ghz": max(f[band][hi] for band in range(16)) / 1e9,
        f"{mode}_overlap_mhz": min(f[band + 1][hi] - f[band][lo] for band in range(15)) / 1e6,
        f"{mode}_band_4ghz": near,
        f"{mode}_f_4ghz_band_ghz": f[near][mid] / 1e9,
        f"{mode}_kvi_mhz_v": spans[near] / (GRID[hi] - GRID[lo]) / 1e6,
        f"{mode}_kvi_min_span_mhz": min(spans) / 1e6,
        f"{mode}_kvp_chord_mhz_v": chord / 1e6,
        f"{mode}_kvp_local_mhz_v": local / 1e6,
        f"{mode}_kvp_chord_error_pct": 100 * (chord / local - 1),
        f"{mode}_gate_gain": probe_result["gain"],
        f"{mode}_gate_gain_min": min(min(sweeps[band]["gain"][lo], sweeps[band]["gain"][hi]) for band in range(16)),
        f"{mode}_drain_min_v": probe_result["drain"][0],
        f"{mode}_drain_max_v": probe_result["drain"][1],
        f"{mode}_gate_min_v": probe_result["gate"][0],
        f"{mode}_gate_max_v": probe_result["gate"][1],
        f"{mode}_clip_fraction": probe_result["clip"],
        f"{mode}_h2_over_h1": probe_result["h2"],
        f"{mode}_even_over_2f0": evens[near],
        f"{mode}_itank_ma": probe_result["itank"] * 1e3,
        f"{mode}_peak_thick_v": max(sweeps[band]["thick"] for band in range(16)),
        f"{mode}_peak_thin_v": max(sweeps[band]["thin"] for band in range(16)),
    }
    if len(evens) == 16:
        figures[f"{mode}_even_over_2f0_min"] = min(evens.values())
        figures[f"{mode}_even_over_2f0_max"] = max(evens.values())
    return figures


def combined_figures(figures, vdd):
    """Figures across the modes: second harmonic ratio and the peak terminal voltages over their ratings."""
    if not figures["fallback_h2_over_h1"] > 0:
        raise Failure("no drain second harmonic in fallback")
    return {
        "h2_dual_over_fallback": figures["dual_h2_over_h1"] / figures["fallback_h2_over_h1"],
        "peak_thick_over_rating": rating_ratio([figures[f"{m}_peak_thick_v"] for m in MODES], RATING_THICK_V),
        "peak_thin_over_rating": rating_ratio([figures[f"{m}_peak_thin_v"] for m in MODES], vdd),
        "rating_thick_v": RATING_THICK_V,
        "rating_thin_v": vdd,
    }


def bench(corner):
    pairs = stress_pairs()
    vcm = corner.vdd / 2
    cpu = 0.0
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {(mode, band): pool.submit(run_band, corner, mode, band, "i", GRID, None, "vco", pairs)
                for mode in MODES for band in range(16)}
        sweeps = {mode: {band: runs[(mode, band)].result() for band in range(16)} for mode in MODES}
        cpu += sum(run.result()["cpu_s"] for run in runs.values())
        for mode in MODES:
            for band in range(16):
                sweep = sweeps[mode][band]
                sweep["f_vcm"] = interpolate([(v, f) for v, f, _ in sweep["points"]], vcm, f"{mode} band {band}")
        near = {mode: nearest_band({b: sweeps[mode][b]["f_vcm"] for b in range(16)}) for mode in MODES}

        levels = [vcm - 0.4, vcm - 0.05, vcm + 0.05, vcm + 0.4]
        kvp = {mode: pool.submit(run_band, corner, mode, near[mode], "p", levels, None, "vco_kvp") for mode in MODES}
        probes = {mode: pool.submit(probe, corner, mode, near[mode]) for mode in MODES}
        evens = {("dual", band): pool.submit(even_ratio, corner, "dual", band, sweeps["dual"][band]["f_vcm"])
                 for band in range(16)}
        evens[("fallback", near["fallback"])] = pool.submit(even_ratio, corner, "fallback", near["fallback"],
                                                            sweeps["fallback"][near["fallback"]]["f_vcm"])
        figures = {}
        for mode in MODES:
            low, minus, plus, high = kvp[mode].result()["f"]
            cpu += kvp[mode].result()["cpu_s"] + probes[mode].result()["cpu_s"]
            ratios = {band: run.result()[0] for (m, band), run in evens.items() if m == mode}
            cpu += sum(run.result()[1] for (m, _), run in evens.items() if m == mode)
            figures.update(mode_figures(mode, sweeps[mode], probes[mode].result(), near[mode],
                                        (high - low) / 0.8, (plus - minus) / 0.1, ratios))
            write_curves(corner, mode, sweeps[mode])
            write_cycle(corner, mode, probes[mode].result()["f"])
    figures.update(combined_figures(figures, corner.vdd))
    figures["cpu_s"] = cpu
    report(figures)


if __name__ == "__main__":
    main(bench)
