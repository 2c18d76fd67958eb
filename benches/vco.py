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

A ramp still reads low against held levels. On the cells before the varactor
taps were filtered, band 5 at tt_27C_1v80 gave 3.4, 8.6 and 5.4 MHz less than
a settled run at 0.5, 0.84 and 1.2 V, and half that at half the ramp rate,
because the integral varactor's displacement current moved the taps of the
proportional varactors. A bench that needs the lock point to a few MHz holds
each level instead (oscillator_deck).

Both modes are probed in the dual-tank band nearest 4 GHz with both tuning
inputs at vcm, and the figures that compare the modes refuse two probes of
different bands or tunings. A probe deck first takes the DC operating point
with the bias enabled, where the pair must carry the tank current, then an
AC run at that point with 1 A into each drain, which gives |Z_cm| =
|v(d1) + v(d2)| / 2 on a 5 MHz grid from below 0.8 f0 to above 3.2 f0. Its
transient starts from the gate kick and runs PROBE_START_CYCLES cycles of the
frequency that the ramp gave at vcm before a timed window of PROBE_CYCLES
cycles between rising zero crossings of d1 - d2.

The waveform figures come from that window alone. The amplitude of the
differential drain fundamental over its first and last half must agree
within SETTLE_LIMIT, and over the whole window it must reach DRAIN_FLOOR_V,
or the bench fails. Fundamentals and the second harmonic are sine and cosine
integrals over whole cycles. Gate gain is the differential gate over the
differential drain fundamental. The gate phase is that of g2 against d1 and
of g1 against d2, the drain that drives each gate through Cv, positive when
the gate leads.

The clipping share counts the time in which a drain lies within CLIP_V of
ground while its own pair device conducts (vgs above vth) in triode (vds
below vdsat). The pair devices are found by drain and gate in the netlist
that signoff simulates, and vgs, vds, vth and vdsat are BSIM4's own at each
time point of the transient, so a sine that bottoms near ground in
saturation counts nothing. The figure is the lesser share of the two drains.
The booleans are integrated over the 5 ps time points, which resolves the
share to a few thousandths.

The common-mode figures are read from the probes' AC runs, each with f0 from
its own timed window. |Z_cm| at 2 f0 is interpolated between grid points,
and the local maxima within 0.85 to 1.15 of f0 and of 2 f0 are counted. The
even-mode figure of each dual-tank band is the highest local maximum between
1.4 f0 and 3 f0, over 2 f0. It comes from a 10 MHz AC run that the band's
ramp deck makes at its own operating point before the ramp, with the tuning
sources at their DC value of vcm and f0 from the ramp at vcm. A peak is a
local maximum of the whole sweep, so the falling tail of a resonance below a
window never counts, while a maximum on a window's edge does.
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
T_STEP        = 5e-12          # 50 steps a cycle
T_START       = 8e-9           # start-up at the first ramp level
T_WINDOW      = 1.6e-9         # one timed window, 0.1 V of ramp
CYCLES        = 5              # cycles timed in a window
RAMP_I        = (0.2, 1.85)    # beyond the grid, because the varactor nodes lag
RAMP_P        = (-0.6, 0.9)    # about vcm
HOLD_S        = 24e-9          # staircase level: the first, or after a large step (level_times)
SETTLE_S      = 12e-9
HOLD_STEP_S   = 20e-9          # staircase level after a small step
SETTLE_STEP_S = 8e-9
SMALL_STEP_V  = (0.15, 0.65)   # largest vtune_i and vtune_p step into a short level
JOBS          = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 2

# ----------------------------------------------------------------------------
# Waveform probe
# ----------------------------------------------------------------------------
# The kick starts the tank near its final swing, and at every corner the
# envelope of band 4 moved under 0.1% in four cycles after 40 cycles.
PROBE_START_CYCLES = 40
PROBE_CYCLES       = 8        # timed window, halved for the settling check
SETTLE_LIMIT       = 0.02     # first half against last half
DRAIN_FLOOR_V      = 0.2      # differential drain fundamental
PAIR_SHARE         = 0.95     # of the tank current, carried by the pair at the operating point
TANK_FLOOR_A       = 1e-3     # an enabled bias gives 5 mA or more at every crossing

# ----------------------------------------------------------------------------
# Common-mode impedance
# ----------------------------------------------------------------------------
CM_DRIVE     = ["Icm1 0 d1 DC 0 AC 1", "Icm2 0 d2 DC 0 AC 1"]
CM_STEP_HZ   = 5e6
CM_SWEEP     = (0.75, 3.3)    # of the expected f0, so that 0.8 to 3.2 f0 of the probe is covered
CM_SPAN      = (0.8, 3.2)
EVEN_GRID    = (1051, 4.0e9, 14.5e9)   # every band of a ramp, before its f0 is known
EVEN_STEP_HZ = 10e6
EVEN_WINDOW  = (1.4, 3.0)     # of f0
PEAK_WINDOW  = (0.85, 1.15)   # of f0 or 2 f0, where no common-mode peak may lie

# ----------------------------------------------------------------------------
# Netlist names
# ----------------------------------------------------------------------------
# Xv is cells/vco.sp and Xdiv the divider that loads it. Each varactor is
# named by its gate node, its well and the node that biases its gate.
INTEGRAL     = ("xv.xcore.vi1", "xv.xcore.wi", "xv.xcore.vbi")
PROPORTIONAL = ("xv.xcore.vp11", "xv.xcore.wp", "xv.xcore.vbmid")
TANK_CELLS   = [("xv.xcore", "vco_core"), ("xv.xbank", "bank")]
PROBE_NETS   = {"d1": "v(d1)", "d2": "v(d2)", "g1": "v(xv.g1)", "g2": "v(xv.g2)", "itank": "i(Vitank)"}
DIVIDER_PINS = ["xdiv.clkp", "xdiv.clkn"]     # thin-oxide gates behind the divider's MIMs
THIN_MODELS  = ("cap_var_lvt", "nfet_01v8", "pfet_01v8")
THICK_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# The divider's own loads as cells/pll_top.sp places them: the six CML-to-CMOS
# buffers on its outputs and the wire estimates on the divider's and the
# buffers' nets. The oscillator without them ran 3.3 MHz fast in fallback
# band 3 at tt (4004.15 against 4000.86 MHz), and the model's tables with that
# offset disagreed with the loop by 20.8%. The clock trees, the TSPC stages
# and the divide-by-four behind the buffers moved it under 1 kHz, so they stay
# out of the oscillator decks.
TOP_CELL     = ROOT / "cells" / "pll_top.sp"
BUFFER_CELL  = "cml2cmos"
DIVIDER_NETS = {"d1", "d2", "ip", "in", "qp", "qn", "nb_cml"}

# Differential drain swing below which a timed window has no oscillation to
# time: a decayed residue still crosses zero, at the frequency of whatever
# rings last, and must never read as a tuning point
SWING_FLOOR_V = 0.05

# Newton tolerances of the ramps' transient. The 5 ps maximum step sets every
# time step, so these set only when an iteration counts as converged: against
# ngspice's 1e-3 and 1 uV they took 5 to 9% fewer iterations and moved no
# ramp frequency by more than 0.09 MHz, no gate gain by more than 1e-4 and no
# peak voltage by more than 0.3 mV. They are set just before the tran line,
# because the operating point and AC run of a dual-tank ramp took up to 2,500
# more gmin steps under them.
RAMP_OPTIONS  = "option reltol=5e-3 vntol=1e-5"

# Start kick of the gates about their bias. A larger kick drives tens of
# milliamperes through the gate coil at t = 0, and the operating point with it
# has failed on the varactor model ("out of range for cosh").
KICK_V        = 0.06

TIE = "X{name} vss vss vdd vdd {hi} {lo} sky130_fd_sc_hd__conb_1"

# The trim reads the proportional chord over vcm +- 0.4 V, and the loop sees
# the local gain at vcm. The bias scales the pump unit by this ratio of chord
# to local gain (cells/bias.sp, reference divider), so the trimmed loop gain
# holds on the local gain, and the trim's error is the chord's departure from
# it.
CHORD_RATIO = 0.885

# Varactor gate taps of the core's ladder as fractions of vdd
LADDER = {"vbhi": 0.78, "vbmid": 0.6, "vblo": 0.42, "vbi": 0.6}
VARACTOR_TAPS = {"vi": "vbi", "vp0": "vblo", "vp1": "vbmid", "vp2": "vbhi"}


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
# Pair devices
# ----------------------------------------------------------------------------
def subckt_body(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    lines = []
    for line in match.group(2).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def pair_devices(netlist, cell="vco_core", prefix="xv.xcore"):
    """ngspice names of the pair, the kit nfets with drain d1 and gate g1 and with drain d2 and gate g2.

    The names come from the netlist that is simulated, so a renumbered
    extraction serves as well as the schematic. Other nfets on a drain are
    not the pair and are left out. Repeated instances of one pair device
    share its terminals, and the first stands for them all.
    """
    lines = subckt_body(Path(netlist).read_text(), cell)
    if lines is None:
        raise Failure(f"{netlist}: no subcircuit {cell}")
    gates = {"d1": "g1", "d2": "g2"}
    found = {"d1": [], "d2": []}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model is None or not model.removeprefix("sky130_fd_pr__").startswith("nfet"):
            continue
        nodes = [n.lower() for n in words[1:words.index(model)]]
        if len(nodes) == 4 and gates.get(nodes[0]) == nodes[1]:
            found[nodes[0]].append((nodes[2:], f"m.{prefix}.{words[0].lower()}.m{model.lower()}"))
    devices = {}
    for drain, entries in found.items():
        if not entries:
            raise Failure(f"{netlist}: {cell} has no kit nfet with its drain on {drain} and its gate on {gates[drain]}")
        if any(terminals != entries[0][0] for terminals, _ in entries):
            raise Failure(f"{netlist}: the pair nfets on {drain} of {cell} differ in source or body")
        devices[drain] = entries[0][1]
    return devices


def device_vectors(devices):
    """BSIM4 vectors of each pair device, for the triode test of its drain."""
    return {drain: {key: f"@{name}[{key}]" for key in ("vgs", "vds", "vth", "vdsat", "id")}
            for drain, name in devices.items()}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def divider_load(path=TOP_CELL):
    """The buffer instances and wire capacitors of the top level on the divider's and buffers' nets.

    Read from the top cell, so that the oscillator decks follow it: every
    instance of the buffer cell, and every capacitor to vss on a net of
    theirs or of the divider. A top level without six buffers is an error.
    """
    if not path.is_file():
        raise Failure(f"{path} is missing")
    lines = [line.split("*", 1)[0].strip() for line in path.read_text().splitlines()]
    buffers = [line for line in lines if line[:1].upper() == "X" and line.split()[-1] == BUFFER_CELL]
    if len(buffers) != 6:
        raise Failure(f"{path.name} holds {len(buffers)} {BUFFER_CELL} buffers, not 6")
    nets = DIVIDER_NETS | {line.split()[3] for line in buffers}
    wires = [line for line in lines if line[:1].upper() == "C" and len(line.split()) == 4
             and line.split()[1] in nets and line.split()[2] == "vss"]
    return buffers + wires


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


def level_times(vtune_i, vtune_p):
    """(start, settle) of each staircase level, HOLD_S long unless the step into it is small.

    A level entered by steps within SMALL_STEP_V is held HOLD_STEP_S and
    timed SETTLE_STEP_S after its edge. Such levels read within 0.13 MHz of
    full-length ones at all three corners, while a level entered by vtune_i
    falling 0.5 V or 1.0 V read 0.23 to 0.49 MHz high, so larger steps and
    the first level keep HOLD_S and SETTLE_S.
    """
    if not vtune_i or len(vtune_i) != len(vtune_p):
        raise Failure(f"staircase of {len(vtune_i)} vtune_i and {len(vtune_p)} vtune_p levels")
    if not all(math.isfinite(level) for level in (*vtune_i, *vtune_p)):
        raise Failure("staircase level is not a number")
    times, edge = [], T_START
    for k in range(len(vtune_i)):
        small = k > 0 and (abs(vtune_i[k] - vtune_i[k - 1]) <= SMALL_STEP_V[0] + 1e-9
                           and abs(vtune_p[k] - vtune_p[k - 1]) <= SMALL_STEP_V[1] + 1e-9)
        hold, settle = (HOLD_STEP_S, SETTLE_STEP_S) if small else (HOLD_S, SETTLE_S)
        times.append((edge, settle))
        edge += hold
    return times, edge


def levels_pwl(levels, times, stop):
    """Each level from its start to the next, with 0.5 ns ramps, after the start-up interval."""
    ends = [start for start, _ in times[1:]] + [stop]
    points = [(0.0, levels[0]), (ends[0], levels[0])]
    for level, (start, _), end in zip(levels[1:], times[1:], ends[1:]):
        points += [(start + 0.5e-9, level), (end, level)]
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
        "* the divider's loads as placed in cells/pll_top.sp",
        *divider_load(),
        *(extra_load or []),
        *nodesets(corner, band, mode),
        *(start_lines("xv", corner) if kick else []),
    ]


def oscillator_deck(corner, mode, band, vtune_i, vtune_p, extra_load=None, tag="vco"):
    """Staircase deck: each tuning level held (level_times), CYCLES * 8 cycles timed near the end of each."""
    steps = max(len(vtune_i), len(vtune_p))
    vtune_i = list(vtune_i) + [vtune_i[-1]] * (steps - len(vtune_i))
    vtune_p = list(vtune_p) + [vtune_p[-1]] * (steps - len(vtune_p))
    times, stop = level_times(vtune_i, vtune_p)
    lines = circuit(corner, mode, band, levels_pwl(vtune_i, times, stop), levels_pwl(vtune_p, times, stop),
                    extra_load)
    lines += [".control", "set num_threads=1", f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}",
              "let vdif = v(d1) - v(d2)"]
    for k, (start, settle) in enumerate(times):
        begin = start + settle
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


def sweep_deck(corner, mode, band, which, extra_load=None, tag="vco", pairs=None, span=None, devices=None):
    """One ramp of vtune_i (which "i") or vtune_p (which "p") with timed windows along it.

    With devices, the deck first takes the operating point and the
    common-mode AC run with both tuning inputs at vcm, the DC value of their
    sources, and writes |Z_cm| to TAG_cm.txt.
    """
    vcm = corner.vdd / 2
    span = span or (RAMP_I if which == "i" else (vcm + RAMP_P[0], vcm + RAMP_P[1]))
    count = round((span[1] - span[0]) / 0.1)
    points = ramp(span, count)
    held = pwl([(0.0, vcm)])
    vtune_i, vtune_p = (pwl(points), held) if which == "i" else (held, pwl(points))
    stop = T_START + count * T_WINDOW + 1.5e-9
    if devices:
        vtune_i, vtune_p = f"DC {vcm:.4f} {vtune_i}", f"DC {vcm:.4f} {vtune_p}"
    lines = circuit(corner, mode, band, vtune_i, vtune_p, extra_load)
    lines += CM_DRIVE if devices else []
    lines += [".control", "set num_threads=1"]
    if devices:
        vectors = device_vectors(devices)
        # no save line: ngspice.with_saves names every vector that these lines read
        lines += [*operating_lines(vectors), *cm_lines(tag, EVEN_GRID)]
    lines += [RAMP_OPTIONS, f"tran {T_STEP:.3e} {stop:.4e} 0 {T_STEP:.3e}"]
    lines += window_measures(count, INTEGRAL if which == "i" else PROPORTIONAL)
    if pairs:
        # stress is read while the ramp lies within the supply, since no pump drives a tuning node beyond it
        reach = 1.0 if span[1] <= corner.vdd else (corner.vdd - span[0]) / (span[1] - span[0])
        start, end = T_START, T_START + reach * count * T_WINDOW
        lines += peak_measures(pairs["thick"], "hv", start, end) + peak_measures(pairs["thin"], "lv", start, end)
    lines.append(".endc")
    return deck(corner, f"* vco {mode} band {band} {which} ramp", "\n".join(lines), includes=["cells/vco.sp"]), count


def sweep_grid(f_expected, span, step):
    """AC points, first and last frequency of a linear sweep with the given step over span times f_expected."""
    first = math.floor(span[0] * f_expected / step) * step
    last = math.ceil(span[1] * f_expected / step) * step
    return round((last - first) / step) + 1, first, last


def cm_lines(name, grid):
    """AC run with 1 A into each drain; |Z_cm| written to NAME_cm.txt."""
    points, first, last = grid
    return [f"ac lin {points} {first:.6e} {last:.6e}", f"wrdata {name}_cm.txt mag(v(d1)+v(d2))/2"]


def operating_lines(vectors):
    """Pair and tank current at the DC operating point."""
    return ["op",
            f"let op_pair_a = {vectors['d1']['id']} + {vectors['d2']['id']}",
            "let op_tank_a = i(Vitank)",
            "print op_pair_a op_tank_a"]


def probe_measures(begin, nets, vectors, cycles=PROBE_CYCLES):
    """Measures of the timed window: crossings, whole-cycle integrals, clipping time and extremes.

    nets maps d1, d2, g1, g2 and itank to vectors, and vectors maps each
    drain to the vgs, vds, vth and vdsat of its own device.
    """
    half = cycles // 2
    d1, d2, g1, g2 = (nets[key] for key in ("d1", "d2", "g1", "g2"))
    a, m, b = "$&ta", "$&tm", "$&tb"
    lines = [f"let vdif = {d1} - {d2}", f"let gdif = {g2} - {g1}",
             f"meas tran ta when vdif=0 rise=1 from={begin:.4e}",
             f"meas tran tm when vdif=0 rise={half + 1} from={begin:.4e}",
             f"meas tran tb when vdif=0 rise={cycles + 1} from={begin:.4e}",
             f"let w0 = 2*pi*{cycles}/(tb-ta)",
             f"let w_first = 2*pi*{half}/(tm-ta)",
             f"let w_last = 2*pi*{cycles - half}/(tb-tm)"]

    # whole-cycle integrals
    integrals = [("first", "vdif", "w_first", a, m), ("last", "vdif", "w_last", m, b),
                 ("d", "vdif", "w0", a, b), ("g", "gdif", "w0", a, b), ("h2", d1, "2*w0", a, b),
                 ("d1", d1, "w0", a, b), ("d2", d2, "w0", a, b), ("g1", g1, "w0", a, b), ("g2", g2, "w0", a, b)]
    for key, vector, w, start, stop in integrals:
        for function in ("sin", "cos"):
            lines += [f"let {key}_{function}_v = {vector}*{function}({w}*time)",
                      f"meas tran {key}_{function} integ {key}_{function}_v from={start} to={stop}"]

    # clipping time
    # ngspice gives BSIM4's own vth and vdsat of the pair's nfet_g5v0d10v5 at
    # every time point, so the triode test takes them rather than a threshold
    # from the operating point.
    for drain in ("d1", "d2"):
        device = vectors[drain]
        low = f"({nets[drain]} lt {CLIP_V})"
        lines += [f"let {drain}_low = {low}",
                  f"let {drain}_clip = {low} * ({device['vgs']} gt {device['vth']}) * "
                  f"({device['vds']} lt {device['vdsat']})",
                  f"meas tran {drain}_low_time integ {drain}_low from={a} to={b}",
                  f"meas tran {drain}_clip_time integ {drain}_clip from={a} to={b}"]
        for key in ("vgs", "vdsat"):
            lines += [f"meas tran {drain}_{key}_min min {device[key]} from={a} to={b}",
                      f"meas tran {drain}_{key}_max max {device[key]} from={a} to={b}"]

    lines += [f"meas tran d_min min {d1} from={a} to={b}", f"meas tran d_max max {d1} from={a} to={b}",
              f"meas tran g_min min {g1} from={a} to={b}", f"meas tran g_max max {g1} from={a} to={b}",
              f"meas tran itank_avg avg {nets['itank']} from={a} to={b}"]
    return lines


def probe_deck(corner, mode, band, name, f_expected, devices):
    """Operating point, common-mode AC and the waveform run, both tuning inputs at vcm.

    The transient runs a fixed count of cycles at f_expected, and saves the
    device vectors that the clipping test reads with every node.
    """
    vcm = corner.vdd / 2
    vectors = device_vectors(devices)
    saved = " ".join(vector for drain in vectors.values() for vector in drain.values())
    period = 1 / f_expected
    begin = PROBE_START_CYCLES * period
    stop = (PROBE_START_CYCLES + PROBE_CYCLES + 2) * period
    lines = circuit(corner, mode, band, f"DC {vcm:.4f}", f"DC {vcm:.4f}")
    lines += [*CM_DRIVE, ".control", "set num_threads=1", f"save all {saved}",
              *operating_lines(vectors),
              *cm_lines(name, sweep_grid(f_expected, CM_SWEEP, CM_STEP_HZ)),
              f"tran {T_STEP:.3e} {stop:.4e} {begin - period:.4e} {T_STEP:.3e}",
              *probe_measures(begin, PROBE_NETS, vectors),
              f"wrdata vco_{mode}_wave.txt v(d1) v(d2) v(xv.g1) v(xv.g2)", ".endc"]
    return deck(corner, f"* vco {mode} band {band} probe", "\n".join(lines), includes=["cells/vco.sp"])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def window_swings(values, count):
    """Differential drain fundamental of each timed window; a window without whole cycles fails."""
    swings = []
    for k in range(count):
        span = values[f"tb{k}"] - values[f"ta{k}"]
        if not span > 0:
            raise Failure(f"window {k}: no whole cycles")
        swings.append(window_swing(values[f"d_sin{k}"], values[f"d_cos{k}"], span))
    return swings


def window_points(values, count):
    """(equivalent tuning voltage, frequency, gate gain) of each timed window."""
    points = []
    for k, swing in enumerate(window_swings(values, count)):
        span = values[f"tb{k}"] - values[f"ta{k}"]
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
    """Second harmonic of d1 over its fundamental, from integrals over whole cycles."""
    first = math.hypot(values["d1_sin"], values["d1_cos"])
    second = math.hypot(values["h2_sin"], values["h2_cos"])
    if not first > 0:
        raise Failure(f"{name}: no drain fundamental")
    return second / first


def clip_fraction(low_time, start, stop, name):
    """Share of the timed span counted in low_time."""
    span = stop - start
    if not span > 0:
        raise Failure(f"{name}: empty timed span")
    share = low_time / span
    if not -1e-9 <= share <= 1 + 1e-9:
        raise Failure(f"{name}: time below {CLIP_V} V is {share:.3f} of the span")
    return min(max(share, 0.0), 1.0)


def settled_swing(values, name):
    """(whole, first, last): differential drain fundamental over the timed window and its halves.

    A window below DRAIN_FLOOR_V or whose halves differ by more than
    SETTLE_LIMIT fails, so that no figure is read from a dying ring or a
    growing envelope.
    """
    ta, tm, tb = values["ta"], values["tm"], values["tb"]
    if not ta < tm < tb:
        raise Failure(f"{name}: crossings of the timed window out of order")
    whole = window_swing(values["d_sin"], values["d_cos"], tb - ta)
    first = window_swing(values["first_sin"], values["first_cos"], tm - ta)
    last = window_swing(values["last_sin"], values["last_cos"], tb - tm)
    if not whole >= DRAIN_FLOOR_V:
        raise Failure(f"{name}: drain fundamental {whole:.3f} V is under {DRAIN_FLOOR_V} V")
    if not abs(last / first - 1) <= SETTLE_LIMIT:
        raise Failure(f"{name}: drain fundamental {first:.4f} V over the first half of the timed window and "
                      f"{last:.4f} V over the last, {100 * (last / first - 1):+.2f}%, so the run has not settled")
    return whole, first, last


def gate_lead(values, gate, drain, name):
    """Phase of the gate's fundamental against the drain's in degrees, positive when the gate leads.

    For v = A cos(w t + phi) the sine integral is -A sin(phi) T/2 and the
    cosine integral A cos(phi) T/2.
    """
    phases = []
    for key in (gate, drain):
        sine, cosine = values[f"{key}_sin"], values[f"{key}_cos"]
        if not math.hypot(sine, cosine) > 0:
            raise Failure(f"{name}: no fundamental on {key}")
        phases.append(math.degrees(math.atan2(-sine, cosine)))
    lead = (phases[0] - phases[1]) % 360
    return lead - 360 if lead > 180 else lead


def device_waveforms(values, name):
    """The device vectors must move over the window; a vector that was not saved reads its last value."""
    for drain in ("d1", "d2"):
        for key in ("vgs", "vdsat"):
            if not values[f"{drain}_{key}_max"] > values[f"{drain}_{key}_min"]:
                raise Failure(f"{name}: {key} of the device on {drain} is constant over the timed window")


def pair_current(pair, tank, name):
    """At the operating point the enabled bias must give the tank current and the pair must carry it."""
    if not abs(tank) >= TANK_FLOOR_A:
        raise Failure(f"{name}: tank current {tank * 1e3:.3g} mA at the operating point, so the bias is off")
    if not PAIR_SHARE <= pair / tank <= 1 / PAIR_SHARE:
        raise Failure(f"{name}: the pair carries {pair * 1e3:.3g} mA of {tank * 1e3:.3g} mA at the operating point")
    return pair / tank


def probe_figures(values, name):
    """Waveform figures of one probe from its measured values."""
    ta, tb = values["ta"], values["tb"]
    whole, first, last = settled_swing(values, name)
    device_waveforms(values, name)
    clip = {drain: clip_fraction(values[f"{drain}_clip_time"], ta, tb, f"{name} {drain}") for drain in ("d1", "d2")}
    low = {drain: clip_fraction(values[f"{drain}_low_time"], ta, tb, f"{name} {drain}") for drain in ("d1", "d2")}
    return {
        "f": PROBE_CYCLES / (tb - ta),
        "swing": whole,
        "settle": last / first - 1,
        "gain": gate_gain(values, name),
        "h2": second_harmonic(values, name),
        "g2_lead": gate_lead(values, "g2", "d1", name),
        "g1_lead": gate_lead(values, "g1", "d2", name),
        "clip": min(clip.values()),
        "low": min(low.values()),
        "drain": (values["d_min"], values["d_max"]),
        "gate": (values["g_min"], values["g_max"]),
        "itank": abs(values["itank_avg"]),
    }


# ----------------------------------------------------------------------------
# Common-mode curves
# ----------------------------------------------------------------------------
def read_curve(path):
    """(frequency, |Z_cm|) points of a wrdata file, with frequency rising."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path} is missing")
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise Failure(f"{path}: line '{line.strip()}' has no value")
        f, z = float(words[0]), float(words[1])
        if not (math.isfinite(f) and math.isfinite(z) and z >= 0):
            raise Failure(f"{path}: {f:.6g} Hz reads {z}")
        points.append((f, z))
    if len(points) < 3:
        raise Failure(f"{path}: {len(points)} points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise Failure(f"{path}: frequencies do not rise")
    return points


def check_grid(points, low, high, step, name):
    """The sweep must reach low and high, with no step wider than step."""
    if not (points[0][0] <= low and points[-1][0] >= high):
        raise Failure(f"{name}: the sweep runs from {points[0][0] / 1e9:.3f} to {points[-1][0] / 1e9:.3f} GHz, "
                      f"not across {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    widest = max(b[0] - a[0] for a, b in zip(points, points[1:]))
    if widest > step * (1 + 1e-6):
        raise Failure(f"{name}: sweep step {widest / 1e6:.3g} MHz is wider than {step / 1e6:.3g} MHz")
    return points


def local_peaks(points, low, high):
    """Local maxima of the whole sweep that lie within low to high, as (frequency, |Z|)."""
    return [b for a, b, c in zip(points, points[1:], points[2:])
            if low <= b[0] <= high and b[1] > a[1] and b[1] >= c[1]]


def curve_at(points, f, name):
    """|Z| at f, interpolated linearly between the two points around it."""
    for (f0, z0), (f1, z1) in zip(points, points[1:]):
        if f0 <= f <= f1:
            return z0 + (z1 - z0) * (f - f0) / (f1 - f0)
    raise Failure(f"{name}: {f / 1e9:.3f} GHz lies outside the sweep")


def even_peak(curve, f0):
    """Frequency of the highest local peak of |Z_cm| between 1.4 f0 and 3 f0; curve is a path or points."""
    points = read_curve(curve) if isinstance(curve, (str, Path)) else curve
    peaks = local_peaks(points, EVEN_WINDOW[0] * f0, EVEN_WINDOW[1] * f0)
    if not peaks:
        raise Failure(f"{curve if isinstance(curve, (str, Path)) else 'curve'}: no even-mode peak between "
                      f"{EVEN_WINDOW[0] * f0 / 1e9:.2f} and {EVEN_WINDOW[1] * f0 / 1e9:.2f} GHz")
    return max(peaks, key=lambda point: point[1])[0]


def peak_count(points, centre):
    """Local maxima of |Z_cm| within PEAK_WINDOW of centre."""
    return len(local_peaks(points, PEAK_WINDOW[0] * centre, PEAK_WINDOW[1] * centre))


def check_pair(dual, fallback):
    """Both probes must hold the same band and tuning."""
    for key in ("band", "vtune_i", "vtune_p"):
        if key not in dual or key not in fallback:
            raise Failure(f"probe without its {key}")
        if abs(dual[key] - fallback[key]) > 1e-9:
            raise Failure(f"dual-tank probe at {key} {dual[key]} and fallback at {fallback[key]}: "
                          "the modes are compared only in the same band and at the same tuning")


def pair_figures(dual, fallback):
    """Figures that compare the modes, each probe with its f0 and |Z_cm| curve."""
    check_pair(dual, fallback)
    if not fallback["h2"] > 0:
        raise Failure("no drain second harmonic in fallback")
    z = {}
    for mode, probe_result in (("dual", dual), ("fallback", fallback)):
        f0 = probe_result["f"]
        check_grid(probe_result["cm"], CM_SPAN[0] * f0, CM_SPAN[1] * f0, CM_STEP_HZ, f"{mode} common mode")
        z[mode] = curve_at(probe_result["cm"], 2 * f0, f"{mode} common mode")
    if not z["dual"] > 0:
        raise Failure("no dual-tank common-mode impedance at 2 f0")
    near = {mode: peak_count(p["cm"], p["f"]) for mode, p in (("dual", dual), ("fallback", fallback))}
    return {
        "probe_band": dual["band"],
        "probe_vtune_i_v": dual["vtune_i"],
        "probe_vtune_p_v": dual["vtune_p"],
        "h2_dual_over_fallback": dual["h2"] / fallback["h2"],
        "dual_cm_2f0_ohm": z["dual"],
        "fallback_cm_2f0_ohm": z["fallback"],
        "fallback_cm_ratio": z["fallback"] / z["dual"],
        "fallback_cm_peaks_2f0": peak_count(fallback["cm"], 2 * fallback["f"]),
        "dual_cm_peaks_f0": near["dual"],
        "fallback_cm_peaks_f0": near["fallback"],
        "cm_peaks_f0": near["dual"] + near["fallback"],
    }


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
def run_band(corner, mode, band, which="i", levels=GRID, extra_load=None, tag="vco", pairs=None, span=None,
             devices=None):
    """One ramp of vtune_i or vtune_p in one band: frequencies and gate gains at the levels.

    Returns {"f": [...], "gain": [...], "points": windows, "cpu_s": s} and,
    with pairs, the peak terminal voltage of each class as "thick" and "thin",
    with devices, the |Z_cm| points at vcm as "cm".
    """
    name = f"{tag}_{mode}_b{band}_{which}"
    text, count = sweep_deck(corner, mode, band, which, extra_load, name, pairs, span, devices)
    expect = [f"{key}{k}" for k in range(count) for key in ("ta", "tb", "var", "bias")]
    expect += ["op_pair_a", "op_tank_a"] if devices else []
    _, values = simulate(corner, name, text, minutes=20, expect=expect)
    points = window_points(values, count)
    frequency, gain = curve(points, levels, f"{name}")
    result = {"f": frequency, "gain": gain, "points": points, "cpu_s": values["ngspice_cpu_s"],
              "swing": min(window_swings(values, count))}
    if pairs:
        result["thick"] = peak(values, "hv", len(pairs["thick"]))
        result["thin"] = peak(values, "lv", len(pairs["thin"]))
    if devices:
        pair_current(values["op_pair_a"], values["op_tank_a"], f"{mode} band {band} at {corner.name}")
        result["cm"] = read_curve(corner.folder / f"{name}_cm.txt")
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


def probe(corner, mode, band, f_expected=F_TARGET, devices=None):
    """Operating point, common-mode curve and waveform figures with both tuning inputs at vcm."""
    devices = devices or pair_devices(corner.netlist)
    vcm = corner.vdd / 2
    name = f"vco_{mode}_probe"
    where = f"{mode} band {band} at {corner.name}"
    # a dead ring has no crossings to time, so its failed measure must name the probe too
    try:
        _, values = simulate(corner, name, probe_deck(corner, mode, band, name, f_expected, devices), minutes=10,
                             expect=["op_pair_a", "op_tank_a", "ta", "tm", "tb", "itank_avg"])
    except Failure as error:
        raise Failure(f"{where}: {error}") from error
    pair_current(values["op_pair_a"], values["op_tank_a"], where)
    result = probe_figures(values, where)
    result |= {"band": band, "vtune_i": vcm, "vtune_p": vcm, "cm": read_curve(corner.folder / f"{name}_cm.txt"),
               "cpu_s": values["ngspice_cpu_s"]}
    return result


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
        f"{mode}_kvp_trim_error_pct": 100 * (chord / (CHORD_RATIO * local) - 1),
        f"{mode}_probe_f_ghz": probe_result["f"] / 1e9,
        f"{mode}_drain_fundamental_v": probe_result["swing"],
        f"{mode}_settle_pct": 100 * probe_result["settle"],
        f"{mode}_gate_gain": probe_result["gain"],
        f"{mode}_gate_gain_min": min(min(sweeps[band]["gain"][lo], sweeps[band]["gain"][hi]) for band in range(16)),
        f"{mode}_g2_lead_deg": probe_result["g2_lead"],
        f"{mode}_g1_lead_deg": probe_result["g1_lead"],
        f"{mode}_drain_min_v": probe_result["drain"][0],
        f"{mode}_drain_max_v": probe_result["drain"][1],
        f"{mode}_gate_min_v": probe_result["gate"][0],
        f"{mode}_gate_max_v": probe_result["gate"][1],
        f"{mode}_clip_fraction": probe_result["clip"],
        f"{mode}_below_0v2_fraction": probe_result["low"],
        f"{mode}_h2_over_h1": probe_result["h2"],
        f"{mode}_itank_ma": probe_result["itank"] * 1e3,
        f"{mode}_peak_thick_v": max(sweeps[band]["thick"] for band in range(16)),
        f"{mode}_peak_thin_v": max(sweeps[band]["thin"] for band in range(16)),
    }
    # start-up at both ends of the bank: the least drain fundamental along the ramp
    for band in (0, 15):
        if "swing" in sweeps[band]:
            figures[f"{mode}_b{band}_swing_min_v"] = sweeps[band]["swing"]
    if probe_result["band"] in evens:
        figures[f"{mode}_even_over_2f0"] = evens[probe_result["band"]]
    if len(evens) == 16:
        figures[f"{mode}_even_over_2f0_min"] = min(evens.values())
        figures[f"{mode}_even_over_2f0_max"] = max(evens.values())
    return figures


def combined_figures(figures, vdd):
    """Peak terminal voltages over their ratings, the least k_vi and the worst trim error, across the modes."""
    return {
        "kvi_min_mhz_v": min(figures[f"{m}_kvi_min_span_mhz"] / (GRID[-1] - GRID[0]) for m in MODES),
        "kvp_trim_error_max_pct": max(abs(figures[f"{m}_kvp_trim_error_pct"]) for m in MODES),
        "peak_thick_over_rating": rating_ratio([figures[f"{m}_peak_thick_v"] for m in MODES], RATING_THICK_V),
        "peak_thin_over_rating": rating_ratio([figures[f"{m}_peak_thin_v"] for m in MODES], vdd),
        "rating_thick_v": RATING_THICK_V,
        "rating_thin_v": vdd,
    }


def probe_evens(mode, probe_result):
    """{band: even mode over 2 f0} from a probe's own curve, empty when no peak is left in the window."""
    try:
        return {probe_result["band"]: even_peak(probe_result["cm"], probe_result["f"]) / (2 * probe_result["f"])}
    except Failure:
        print(f"{mode}: no common-mode peak between {EVEN_WINDOW[0]} and {EVEN_WINDOW[1]} f0, "
              f"so {mode}_even_over_2f0 is not printed", file=sys.stderr)
        return {}


def band_even(sweep, f0, name):
    """Even mode over 2 f0 from the |Z_cm| curve of a ramp deck."""
    low, high = EVEN_WINDOW[0] * f0 - EVEN_STEP_HZ, EVEN_WINDOW[1] * f0 + EVEN_STEP_HZ
    return even_peak(check_grid(sweep["cm"], low, high, EVEN_STEP_HZ, name), f0) / (2 * f0)


def bench(corner):
    pairs = stress_pairs()
    devices = pair_devices(corner.netlist)
    vcm = corner.vdd / 2
    cpu = 0.0
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {(mode, band): pool.submit(run_band, corner, mode, band, "i", GRID, None, "vco", pairs, None,
                                          devices if mode == "dual" else None)
                for mode in MODES for band in range(16)}
        sweeps = {mode: {band: runs[(mode, band)].result() for band in range(16)} for mode in MODES}
        cpu += sum(run.result()["cpu_s"] for run in runs.values())
        for mode in MODES:
            for band in range(16):
                sweep = sweeps[mode][band]
                sweep["f_vcm"] = interpolate([(v, f) for v, f, _ in sweep["points"]], vcm, f"{mode} band {band}")
        near = {mode: nearest_band({b: sweeps[mode][b]["f_vcm"] for b in range(16)}) for mode in MODES}
        evens = {"dual": {band: band_even(sweeps["dual"][band], sweeps["dual"][band]["f_vcm"],
                                          f"dual band {band} at {corner.name}") for band in range(16)},
                 "fallback": {}}

        # both modes probed in the dual-tank band nearest 4 GHz
        band = near["dual"]
        levels = [vcm - 0.4, vcm - 0.05, vcm + 0.05, vcm + 0.4]
        kvp = {mode: pool.submit(run_band, corner, mode, near[mode], "p", levels, None, "vco_kvp") for mode in MODES}
        probes = {mode: pool.submit(probe, corner, mode, band, sweeps[mode][band]["f_vcm"], devices) for mode in MODES}
        probes = {mode: run.result() for mode, run in probes.items()}
        evens["fallback"] = probe_evens("fallback", probes["fallback"])
        figures = {}
        for mode in MODES:
            low, minus, plus, high = kvp[mode].result()["f"]
            cpu += kvp[mode].result()["cpu_s"] + probes[mode]["cpu_s"]
            figures.update(mode_figures(mode, sweeps[mode], probes[mode], near[mode],
                                        (high - low) / 0.8, (plus - minus) / 0.1, evens[mode]))
            write_curves(corner, mode, sweeps[mode])
            write_cycle(corner, mode, probes[mode]["f"])
    figures.update(pair_figures(probes["dual"], probes["fallback"]))
    figures.update(combined_figures(figures, corner.vdd))
    figures["cpu_s"] = cpu
    report(figures)


if __name__ == "__main__":
    main(bench)
