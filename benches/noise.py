# ----------------------------------------------------------------------------
# noise.py             Oscillator and divider phase-noise estimates
# ----------------------------------------------------------------------------
"""Noise stage of the model bench: phase noise of both oscillator modes at 1 MHz.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate: the impulse sensitivity
function (ISF) of the tank nodes comes from charge kicks in a transient, the
frequency gains of the slow nodes from probe currents, and the noise of each
device and resistor from .noise runs of small decks at the cycle's bias
points. The sum follows Hajimiri and Lee's effective ISF.

Each kick draws its charge back over the next two cycles, so it reads the ISF
less its mean, which comes from the tank current probe instead. The phase is
read from the third cycle after each kick on, with the decay of the amplitude
that the kick disturbed fitted out. Against seven kicks placed 36 cycles
apart in a run at tt_27C_1v80 and read 24 cycles later on an undisturbed
run, the readings differ by 9% of the ISF's rms, kick by kick, and their rms
is 7% lower, so the shares of the ISF-borne sources may read about 0.6 dB
low.

Each mode runs in the band that the model bench locks in: the band whose
frequency at vtune_i = vdd/2 is nearest 4 GHz on the model bench's own band
ramps. The bank is simulated from its extraction, whose instances are
renumbered, so its devices are booked by model and nets, never by name.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco  # noqa: E402
import divider  # noqa: E402
from ngspice import ROOT, Failure, simulate  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
F_TARGET  = 4.0e9
F_OFFSET  = 1e6
BANDS     = 16
MODES     = ("dual", "fallback")
NOTE      = "phase noise is an estimate from the ISF and .noise"

# ----------------------------------------------------------------------------
# Netlist names
# ----------------------------------------------------------------------------
# Nodes of the vco bench's oscillator deck, where Xv is cells/vco.sp. The
# network deck keeps the same instance names, so one table serves both.
DRAINS       = ("d1", "d2")
GATES        = ("xv.g1", "xv.g2")
CORE_CELL    = "vco_core"
VCO_CELL     = "vco"
DIVIDER_CELL = "div_cml"
PAIR         = ("XM1", "XM2")                 # left out of the network deck
PAIR_MODEL   = "sky130_fd_pr__nfet_g5v0d10v5"

# Slow nodes: name, the nodes that the probe current goes into, the current
# into each (A), the probe's shape, and the nodes whose mean voltage, with
# these shares, the frequency gain is taken on. The network deck reads the
# same nodes, so every varactor gate and well is read where it is, and the
# ladder taps and bias resistors reach the frequency through them. A doublet
# leaves no charge behind on a node that the bias filters hold for
# microseconds.
VI   = ("xv.xcore.vi1", "xv.xcore.vi2")
VP0  = ("xv.xcore.vp01", "xv.xcore.vp02")
VP1  = ("xv.xcore.vp11", "xv.xcore.vp12")
VP2  = ("xv.xcore.vp21", "xv.xcore.vp22")
PROBES = [
    ("tank_current", ("itank",),        320e-6, "pulse",   [("itank", 1.0)]),
    ("gate_bias",    ("vg_osc",),       20e-6,  "doublet", [("vg_osc", 1.0)]),
    ("varactor_i",   VI,                5e-6,   "pulse",   [(VI[0], 0.5), (VI[1], 0.5)]),
    ("varactor_p0",  VP0,               5e-6,   "pulse",   [(VP0[0], 0.5), (VP0[1], 0.5)]),
    ("varactor_p1",  VP1,               5e-6,   "pulse",   [(VP1[0], 0.5), (VP1[1], 0.5)]),
    ("varactor_p2",  VP2,               5e-6,   "pulse",   [(VP2[0], 0.5), (VP2[1], 0.5)]),
    ("well_i",       ("xv.xcore.wi",),  10e-6,  "pulse",   [("xv.xcore.wi", 1.0)]),
    ("well_p",       ("xv.xcore.wp",),  10e-6,  "pulse",   [("xv.xcore.wp", 1.0)]),
    ("cp_midpoint",  ("xv.xbank.cpm",), 2e-6,   "doublet", [("xv.xbank.cpm", 1.0)]),
]
CURRENT_PROBE = "tank_current"        # its gain is taken on the probe current, in Hz/A

# Source groups of the network deck outside the bank, first match on the
# device path. The bank's devices are booked by bank_group.
BANK_CELL = "bank"
BANK_PATH = "xv.xbank."
KIT_CELLS = ROOT / "build" / "kit" / "sky130_fd_sc_hd.sp"
GROUPS = [
    ("xv.xlp.",        "drain coil and substrate"),
    ("xv.xls.",        "gate coil and substrate"),
    ("xv.xcore.xrb",   "varactor gate bias"),
    ("xv.xcore.xrw",   "varactor well feeds"),
    ("xv.xcore.xrl",   "varactor bias ladder"),
    ("xv.xcore.xv",    "varactors"),
    ("xv.xcore.xmct",  "centre-tap switch"),
    ("xv.",            "core passives"),
    ("xbias.xtank",    "tank current source"),
    ("xbias.xset",     "tank current source"),
    ("xbias.xosc",     "gate bias"),
    ("xbias.xlad",     "vcm ladder"),
    ("xbias.",         "bias core"),
    ("xtie",           "code ties"),
]
PAIR_GROUP = "cross-coupled pair"

# Group sums at 1 MHz, the tuning path read against the core
FAMILIES = {
    "core":        (PAIR_GROUP, "drain coil and substrate", "gate coil and substrate", "bank switches",
                    "mode switch", "centre-tap switch", "core passives"),
    "tuning_path": ("varactors", "varactor gate bias", "varactor well feeds", "varactor bias ladder",
                    "cp midpoint bias"),
}

# ----------------------------------------------------------------------------
# Run plans
# ----------------------------------------------------------------------------
# Four harmonics, since the drain ISF's fifth and sixth read about 1% of its
# rms, and 28 kicks a site, three for each of the fit's nine coefficients
PLAN = {"kicks": 28, "half": 8, "harmonics": 4, "phases": 32, "steps": 200}
KICK_CHARGE  = {"drain": 20e-15, "gate": 10e-15}
KICK_SPACING = 6                  # cycles from kick to kick
KICK_BACK    = 2                  # whole cycles over which a kick's charge is drawn back
KICK_RING    = 6                  # rising and falling crossings after a kick left out of the fit
KICK_KNOTS   = 32                 # crossings between knots of the drift spline
KICK_LEAD    = 24                 # crossings before the first kick in the fit
KICK_GUARD   = 4e-12              # a kick's pulse starts 3 ps before its time
KICK_START   = 10e-9
KICK_TAIL    = 8                  # cycles after the last kick
KICK_LAP     = 0.15               # cycles by which the phase comb laps itself
TAIL_RATIO   = 0.73               # amplitude decay a cycle, exp(-pi/Q) for coils of Q 10
TAIL_ORDER   = 2                  # harmonics of the decay's size over the kick phase
SLOW_STEP    = 5e-12
SLOW_SETTLE  = 14e-9
PROBE_WIDTH  = 5e-9
PROBE_EDGE   = 0.2e-9
PROBE_SETTLE = 3e-9
PROBE_GAP    = 11.5e-9
PROBE_WINDOW = (-2.5e-9, 9e-9)
PROBE_SWING  = 2e-3                # least probe swing that shows a gain
START_STOP   = 6e-9
START_KICK   = 0.15
SENSE_OHMS   = 1e-3
PROBE_OHMS   = 1e9


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: empty or not a number")
    return array


def rising_crossings(time, value):
    """Rising zero crossings, each from a cubic through the four samples around it."""
    time, value = finite(time, "time"), finite(value, "waveform")
    if time.size != value.size or time.size < 4:
        raise ValueError("waveform too short or its columns differ in length")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < value.size)]
    out = []
    for i in index:
        v, t = value[i - 1:i + 3], time[i - 1:i + 3]
        if np.any(np.diff(v) <= 0):
            out.append(t[1] - v[1] * (t[2] - t[1]) / (v[2] - v[1]))
        else:
            out.append(float(np.polyval(np.polyfit(v - v[1], t - t[1], 3), -v[1]) + t[1]))
    return np.array(out)


def kick_jumps(rising, falling, kicks, ring=KICK_RING, knots=KICK_KNOTS, ratio=TAIL_RATIO, tail=TAIL_ORDER,
               lead=KICK_LEAD, guard=KICK_GUARD):
    """Phase of each kick in its cycle and the phase it left behind once settled, in radians.

    rising and falling are the crossing times of the differential drain
    voltage, and kicks holds (time, site, offset, charge) of each kick,
    where offset maps the kick's phase onto the first node of its site (pi
    for d2 or g2). Both kinds of crossing are read, so that a kick on the
    second node is read on the same half cycles as its mirror image on the
    first. They are fitted at once as a smooth drift, an offset of the
    falling crossings, one step at each kick, and the decay of the amplitude
    that each kick disturbed: per site, charge * a(phase) * ratio^(m/2) on
    the m-th crossing after a kick, with a() a Fourier series of `tail`
    harmonics. The steps are then the settled phase shifts. The drift is a
    cubic with a knot every `knots` crossings, the first `ring` crossings
    after a kick are left out, and the fit starts `lead` crossings before
    the first kick. A phase advance reads positive.

    A crossing within `guard` before a kick's time already carries part of
    its pulse, so it counts as the kick's first and is left out, and the
    phase is taken from the rising crossing before it.
    """
    rising, falling = finite(rising, "rising crossings"), finite(falling, "falling crossings")
    if not kicks:
        raise ValueError("no kicks to read")
    times, offsets, charges = (finite([kick[k] for kick in kicks], what) for k, what in
                               ((0, "kick times"), (2, "kick offsets"), (3, "kick charges")))
    sites = [kick[1] for kick in kicks]
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0) or np.any(np.diff(times) <= 0):
        raise ValueError("crossings and kicks must rise")
    if not 0 < ratio < 1 or np.any(charges == 0):
        raise ValueError("the tail ratio must lie between 0 and 1 and every kick must carry charge")

    # kick phases from the rising crossings
    before = np.searchsorted(rising, times - guard)
    if before[0] < 2 or before[-1] >= rising.size:
        raise ValueError("too few crossings around the kicks")
    period = rising[before - 1] - rising[before - 2]
    phase = 2 * math.pi * (times - rising[before - 1]) / period

    # both kinds of crossing in time order, which must alternate from the fit's start
    crossings = np.concatenate([rising, falling])
    falls = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    order = np.argsort(crossings)
    start = max(0, np.searchsorted(crossings[order], times[0] - guard) - lead)
    crossings, falls = crossings[order][start:], falls[order][start:]
    if np.any(np.diff(falls) == 0):
        raise ValueError("rising and falling crossings do not alternate")
    after = np.searchsorted(crossings, times - guard)
    if after[0] < 4 or after[-1] + ring + 4 > crossings.size or np.any(np.diff(after) < ring + 2):
        raise ValueError("too few crossings around the kicks")

    # drift and the falling offset
    count = np.arange(crossings.size, dtype=float)
    scale = count / count[-1]
    places = np.arange(knots, crossings.size - knots / 2, knots) / count[-1]
    columns = [scale ** p for p in range(4)] + [np.clip(scale - place, 0, None) ** 3 for place in places] + [falls]

    # steps
    first = len(columns)
    columns += [(count >= index).astype(float) for index in after]

    # tails, one Fourier series of the mapped phase per site, counted from the kick's time
    since = count[None, :] - np.searchsorted(crossings, times)[:, None]
    decay = np.where(since >= 0, ratio ** (np.clip(since, 0, None) / 2), 0.0)
    weight = charges / np.max(np.abs(charges))
    mapped = phase + offsets
    for site in dict.fromkeys(sites):
        mine = np.array([name == site for name in sites])
        basis = [np.ones_like(mapped)] + [f(n * mapped) for n in range(1, tail + 1) for f in (np.cos, np.sin)]
        columns += [(weight * mine * term) @ decay for term in basis]

    keep = np.ones(crossings.size, dtype=bool)
    for index in after:
        keep[index:index + ring] = False
    design = np.column_stack(columns)[keep]
    norms = np.linalg.norm(design, axis=0)
    if np.any(norms == 0):
        raise ValueError("a kick has no crossing left in the fit")
    solution = np.linalg.lstsq(design / norms, crossings[keep], rcond=None)[0] / norms
    steps = solution[first:first + len(kicks)]
    return [(p % (2 * math.pi), -2 * math.pi * step / span) for p, step, span in zip(phase, steps, period)]


def fourier_fit(phase, value, harmonics):
    """Least-squares Fourier series: (mean, [cosine terms], [sine terms]) up to harmonics."""
    phase, value = finite(phase, "phases"), finite(value, "ISF samples")
    if phase.size != value.size or phase.size < 2 * harmonics + 2:
        raise ValueError(f"{phase.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)[0]
    return float(solution[0]), list(solution[1::2]), list(solution[2::2])


def fourier_value(series, phase):
    mean, cosine, sine = series
    phase = np.asarray(phase, dtype=float)
    return mean + sum(a * np.cos(n * phase) + b * np.sin(n * phase) for n, (a, b) in enumerate(zip(cosine, sine), 1))


def harmonic_amplitudes(series):
    """Amplitude of each harmonic, index 0 being the mean."""
    mean, cosine, sine = series
    return [abs(mean)] + [math.hypot(a, b) for a, b in zip(cosine, sine)]


def isf_rms(series):
    mean, cosine, sine = series
    return math.sqrt(mean ** 2 + 0.5 * sum(a * a + b * b for a, b in zip(cosine, sine)))


def cyclostationary_power(isf, white, flicker):
    """Phase-rate power of a source sampled at uniform phases: effective ISF isf*sqrt(psd).

    The white part is the mean of isf^2 * white. The flicker part is taken as
    one slow process scaled through the cycle, so its effective ISF is averaged
    before squaring.
    """
    isf, white, flicker = finite(isf, "ISF"), finite(white, "white noise"), finite(flicker, "flicker noise")
    if not isf.size == white.size == flicker.size:
        raise ValueError("ISF and noise samples differ in number")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(isf ** 2 * white)), float(np.mean(isf * np.sqrt(flicker)) ** 2)


def harmonic_power(amplitudes, densities):
    """Phase-rate power of a stationary source: sum over n >= 1 of amplitude_n^2 * density_n / 2."""
    if len(densities) > len(amplitudes) - 1:
        raise ValueError("more noise densities than ISF harmonics")
    total = 0.0
    for n, density in enumerate(densities, 1):
        if not math.isfinite(density) or density < 0:
            raise ValueError(f"noise density at harmonic {n} is {density}")
        total += 0.5 * amplitudes[n] ** 2 * density
    return total


def phase_noise_dbc(power, offset=F_OFFSET):
    """Single-sideband phase noise from the phase-rate power density (rad^2/s^2/Hz)."""
    if not math.isfinite(power) or power <= 0 or offset <= 0:
        raise ValueError(f"phase-rate power {power} at {offset} Hz cannot give a phase noise")
    return 10 * math.log10(power / (2 * (2 * math.pi * offset) ** 2))


def fm_power(gain, density):
    """Phase-rate power of a node voltage noise (V^2/Hz) through its frequency gain (Hz/V)."""
    if not math.isfinite(gain) or not math.isfinite(density) or density < 0:
        raise ValueError("frequency gain or voltage noise is not a number")
    return (2 * math.pi * gain) ** 2 * density


def replaced_thermal(gds, temp_c):
    """Channel noise 4kT*gds (A^2/Hz), taken where the kit's own is negative."""
    if not math.isfinite(gds) or gds < 0:
        raise ValueError(f"output conductance {gds} cannot give a thermal noise")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * gds


def needs_replacing(thermal):
    return not math.isfinite(thermal) or thermal < 0


def flicker_corner(white, flicker, offset=F_OFFSET):
    """Offset where the 1/f^3 part meets the 1/f^2 part, for flicker densities going as 1/f."""
    if not white > 0 or flicker < 0:
        raise ValueError("white part must be positive and flicker part not negative")
    return offset * flicker / white


def sum_dbc(levels):
    """Phase noise of sources that add in power, from their levels in dBc/Hz."""
    levels = finite(list(levels), "source levels")
    return float(10 * np.log10(np.sum(10 ** (levels / 10))))


def family_sums(sources, families=FAMILIES):
    """Sum of each family of source groups, from the groups present; a family with none fails."""
    sums = {}
    for family, groups in families.items():
        present = [sources[group] for group in groups if group in sources]
        if not present:
            raise ValueError(f"no source of the {family.replace('_', ' ')} is present")
        sums[family] = sum_dbc(present)
    return sums


def frequency_gains(time, frequency, regressors, windows, settle):
    """Gains of the cycle frequency on every regressor, fitted over all probe windows at once.

    time and frequency hold one value a cycle, and regressors one column a
    probe. windows holds each probe's (start, stop, edge, ...), with the
    times of its current steps. Each window gets its own quadratic for the
    slow settling of everything else. A probe also moves the nodes coupled to
    its own (a varactor's gate and well move together), so all gains are
    fitted together. Cycles within settle after a step are left out, because
    the amplitude and the centre tap are still moving there.
    """
    time, frequency = finite(time, "cycle times"), finite(frequency, "cycle frequencies")
    names = list(regressors)
    columns = [finite(regressors[name], name) for name in names]
    if any(column.size != time.size for column in columns) or frequency.size != time.size:
        raise ValueError("cycle times, frequencies and regressors differ in length")
    if len(windows) != len(names):
        raise ValueError("one window is needed for each regressor")
    used = np.zeros(time.size, dtype=bool)
    drift = []
    for start, stop, *edges in windows:
        inside = (time >= start) & (time <= stop)
        for edge in edges:
            inside &= ~((time >= edge) & (time < edge + settle))
        if np.count_nonzero(inside) < 12:
            raise ValueError("too few cycles in a probe's window")
        span = np.where(inside, (time - 0.5 * (start + stop)) / (stop - start), 0.0)
        drift += [inside.astype(float), span, span ** 2]
        used |= inside
    for name, column in zip(names, columns):
        if not np.ptp(column[used]) > 0:
            raise ValueError(f"the probe did not move {name}")
    design = np.column_stack(drift + columns)[used]
    solution = np.linalg.lstsq(design, frequency[used], rcond=None)[0]
    return dict(zip(names, (float(x) for x in solution[len(drift):])))


def cycle_means(time, values, crossings):
    """Mean of each column over each cycle between successive crossings, ends interpolated."""
    values = np.asarray(values, dtype=float).reshape(len(time), -1)
    cumulative = np.concatenate([np.zeros((1, values.shape[1])),
                                 np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time)[:, None], axis=0)])

    def integral(at):
        k = np.clip(np.searchsorted(time, at) - 1, 0, len(time) - 2)
        fraction = ((at - time[k]) / (time[k + 1] - time[k]))[:, None]
        start = values[k]
        end = start + fraction * (values[k + 1] - start)
        return cumulative[k] + 0.5 * (start + end) * (at - time[k])[:, None]

    crossings = np.asarray(crossings, dtype=float)
    return (integral(crossings[1:]) - integral(crossings[:-1])) / np.diff(crossings)[:, None]


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def netlist_lines(path, seen=None):
    """Lines of a SPICE file with its .include files, continuations joined."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise Failure(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            lines += netlist_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line.strip())
    return lines


def subckt(lines, name):
    """(ports, body lines) of one subcircuit."""
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[0].lower() == ".ends":
                    return words[2:], lines[start + 1:stop]
    raise Failure(f"subcircuit {name} not found in the netlist")


# ----------------------------------------------------------------------------
# Bank devices
# ----------------------------------------------------------------------------
def bank_group(model, nets):
    """Source group of one bank device from its model and the nets it joins, None if no rule fits."""
    kind = model.lower().removeprefix("sky130_fd_pr__")
    nets = [net.lower() for net in nets]
    if kind.startswith("nfet_g5v0d10v5"):
        ends = (nets[0], nets[2])
        if "cpm" in ends:
            return "mode switch"
        units = [re.fullmatch(r"([dg])([ab])(\d+)", net) for net in ends]
        if all(units) and units[0][1] == units[1][1] and units[0][3] == units[1][3] and units[0][2] != units[1][2]:
            return "bank switches"
        return None
    if kind.startswith("res_high_po"):
        return "cp midpoint bias" if "cpm" in nets[:2] else "bank bias"
    if kind.startswith(("nfet_01v8", "pfet_01v8")):
        return "bank bias"
    return None


def bank_groups(lines, cell=BANK_CELL):
    """{device path inside the bank: source group} of every noisy device, schematic or extracted.

    Kit cells are expanded. MIM capacitors and the extraction's wiring
    capacitors are noiseless and left out. Every device that fits no rule is
    named in the failure.
    """
    cells = {line.split()[1].lower() for line in lines if line.split()[0].lower() == ".subckt"}
    groups, unknown = {}, []

    def visit(name, prefix, ports):
        for line in subckt(lines, name)[1]:
            words = [word.lower() for word in line.split() if "=" not in word]
            kind, path, model = words[0][0], prefix + words[0], words[-1]
            nets = [ports.get(net, prefix + net) for net in words[1:-1]]
            if kind in ("c", ".") or model.startswith("sky130_fd_pr__cap_mim"):
                continue
            if kind == "x" and model.startswith("sky130_fd_pr__"):
                group = bank_group(model, nets)
                if group is None:
                    unknown.append(f"{path} ({model.removeprefix('sky130_fd_pr__')} on {' '.join(nets)})")
                else:
                    groups[path] = group
            elif kind == "x" and model in cells:
                inner = [port.lower() for port in subckt(lines, model)[0]]
                visit(model, f"{path}.", dict(zip(inner, nets)))
            else:
                unknown.append(f"{path} ({' '.join(words[1:])})")

    visit(cell, "", {})
    if unknown:
        raise Failure(f"no source group fits {len(unknown)} device(s) of {cell}: " + "; ".join(unknown))
    return groups


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def read_raw(path):
    """Real vectors of an ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError) as error:
        raise Failure(f"{path.name} is not a raw file") from error
    names = [line.split()[1] for line in lines[start:stop]]
    words = [line.split()[-1] for line in lines[stop + 1:] if line.split()]
    if len(words) != points * len(names):
        raise Failure(f"{path.name} holds {len(words)} values, not {points * len(names)}")
    values = np.array([float(word) for word in words]).reshape(points, len(names))
    return {name: values[:, k] for k, name in enumerate(names)}


def noise_terms(data):
    """{device: {term: density}} from a noise spectrum plot, device totals left out."""
    out = {}
    for name, values in data.items():
        resistor = re.match(r"onoise_(.+)_(thermal|1overf)$", name)
        if resistor:
            out.setdefault(resistor.group(1), {})[resistor.group(2)] = values
            continue
        device, _, term = name.rpartition(".")
        if device.startswith("onoise.") and device in data:
            out.setdefault(device[len("onoise."):], {})[term] = values
    return out


def split_terms(terms, scale=1.0):
    """(white, flicker, channel) of one device's terms at the first frequency point."""
    white = flicker = 0.0
    channel = None
    for term, values in terms.items():
        value = float(values[0]) * scale
        if term == "id":
            channel = value
        elif term == "1overf":
            flicker += value
        else:
            white += value
    return white, flicker, channel


def group_of(device, bank):
    """Source group of a noise device name; bank is what bank_groups returned."""
    path = device.split(".", 1)[1] if re.match(r"[mrd]\.", device) else device
    if path.startswith(BANK_PATH):
        parts = path[len(BANK_PATH):].split(".")
        owners = [".".join(parts[:k]) for k in range(len(parts), 0, -1)]
        owner = next((name for name in owners if name in bank), None)
        if owner is None:
            raise Failure(f"no bank device holds the noise of {device}")
        return bank[owner]
    if path.startswith(tuple(f"xv.xcore.{name.lower()}." for name in PAIR)):
        return PAIR_GROUP
    return next((label for prefix, label in GROUPS if path.startswith(prefix)), "other")


def printed(output, name):
    """A value that ngspice printed as 'name = value', by its exact name."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
    if not match:
        raise Failure(f"ngspice printed no {name}")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Oscillator decks
# ----------------------------------------------------------------------------
def oscillator_text(corner, mode, band, stop, step, netlist, control, tag, vtune_i=None):
    """The vco bench's oscillator deck, vtune_p at vdd/2, with its run replaced by ours."""
    vmid = corner.vdd / 2
    tune = vmid if vtune_i is None else vtune_i
    text = vco.oscillator_deck(corner, mode, band, [tune], [vmid], extra_load=netlist, tag=tag)
    lines = text.splitlines()
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(runs) != 1 or ".endc" not in lines:
        raise Failure("the vco bench's oscillator deck no longer has one tran line and a control block")
    lines[runs[0]] = f"tran {step:.3e} {stop:.6e} 0 {step:.3e}"
    lines = [line for line in lines if not line.startswith("meas tran t")]
    end = lines.index(".endc")
    return "\n".join(lines[:end] + control + lines[end:]) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def write_lines(name, vectors):
    return ["set wr_singlescale", f"wrdata {name}.txt " + " ".join(f"v({v})" for v in vectors)]


def waveform(corner, name, text, columns, minutes=20):
    """Run a deck that writes name.txt and return time, the columns and the CPU seconds."""
    _, values = simulate(corner, name, text, minutes=minutes)
    path = corner.folder / f"{name}.txt"
    if not path.is_file():
        raise Failure(f"{name}: no waveform written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise Failure(f"{name}: waveform has {data.shape[1] - 1} columns, not {columns}")
    return data[:, 0], data[:, 1:], values["ngspice_cpu_s"]


def initial_conditions(initial):
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in initial.items())


def start_levels(corner, mode, band, tag, vtune_i=None):
    """Initial conditions that let the oscillator start without disturbing its bias nodes.

    Started from rest, the drains fall from their resting level to the
    oscillating one and push charge through the coupling capacitors into the
    gate bias and the Cp midpoint, which then take a hundred nanoseconds to
    return. A short run reads the oscillating levels of the drains and the
    centre tap, and later runs start there, with the gates apart to start.
    """
    name = f"{tag}_start_{mode}_b{band}"
    nodes = [*DRAINS, "itank", "vg_osc"]
    text = oscillator_text(corner, mode, band, START_STOP, SLOW_STEP, [".save " + " ".join(f"v({n})" for n in nodes)],
                           write_lines(name, nodes), name, vtune_i)
    time, data, cpu = waveform(corner, name, text, len(nodes))
    late = time >= START_STOP / 2
    level = {node: float(data[late, k].mean()) for k, node in enumerate(nodes)}
    bias = float(data[0, 3])
    initial = {DRAINS[0]: level[DRAINS[0]], DRAINS[1]: level[DRAINS[1]], "itank": level["itank"],
               GATES[0]: bias + START_KICK, GATES[1]: bias - START_KICK}
    return initial, cpu


def slow_run(corner, mode, band, initial, tag, vtune_i=None):
    """Frequency gains of the slow nodes from probe currents, and the cycle's bias points."""
    name = f"{tag}_slow_{mode}_b{band}"
    sources, starts = [initial_conditions(initial)], []
    for k, (label, targets, current, shape, _) in enumerate(PROBES):
        start = SLOW_SETTLE + k * PROBE_GAP
        starts.append(start)
        points = pwl(probe_shape(start, current, shape))
        sources += [f"Iprobe_{label}_{j} 0 {node} {points}" for j, node in enumerate(targets)]
    stop = SLOW_SETTLE + (len(PROBES) - 1) * PROBE_GAP + PROBE_WINDOW[1] + 0.5e-9
    nodes = [*DRAINS, *GATES]
    for _, targets, _, _, reads in PROBES:
        for n in [*targets] + [r for r, _ in reads]:
            if n not in nodes:
                nodes.append(n)
    text = oscillator_text(corner, mode, band, stop, SLOW_STEP,
                           sources + [".save " + " ".join(f"v({n})" for n in nodes)],
                           write_lines(name, nodes), name, vtune_i)
    time, data, cpu = waveform(corner, name, text, len(nodes))
    edges = rising_crossings(time, data[:, 0] - data[:, 1])
    if edges.size < 100:
        raise Failure(f"{name}: the oscillator did not run")

    # bias points from the last whole cycle before the first probe
    quiet = edges[edges < starts[0]]
    first, last = quiet[-2], quiet[-1]
    period = last - first
    grid = first + np.arange(64) / 64 * period
    samples = {node: np.interp(grid, time, data[:, k]) for k, node in enumerate(nodes)}
    inside = (time >= first) & (time <= last)
    levels = {node: float(np.trapezoid(data[inside, k], time[inside]) / period) for k, node in enumerate(nodes)}

    # gains from the cycles around each probe
    keep = edges[edges > SLOW_SETTLE + PROBE_WINDOW[0] - 1e-9]
    means = cycle_means(time, data, keep)
    centres = 0.5 * (keep[:-1] + keep[1:])
    regressors, windows, swings = {}, [], {}
    for k, (label, _, current, shape, reads) in enumerate(PROBES):
        points = probe_shape(starts[k], current, shape)
        # A doublet on a filtered node moves it smoothly, so no cycle is left out.
        edges = (starts[k], starts[k] + PROBE_WIDTH) if shape == "pulse" else ()
        window = (starts[k] + PROBE_WINDOW[0], starts[k] + PROBE_WINDOW[1], *edges)
        if label == CURRENT_PROBE:
            regressors[label] = np.interp(centres, *zip(*points))
        else:
            column = sum(share * means[:, nodes.index(node)] for node, share in reads)
            inside = (centres >= window[0]) & (centres <= window[1])
            swings[label] = float(np.ptp(column[inside]))
            # A node held by a closed switch (the Cp midpoint in fallback)
            # carries no frequency gain, and its probe cannot show one.
            if swings[label] < PROBE_SWING:
                continue
            regressors[label] = column
        windows.append(window)
    gains = frequency_gains(centres, 1 / np.diff(keep), regressors, windows, PROBE_SETTLE)
    gains.update({label: 0.0 for label, *_ in PROBES if label not in gains})
    # the kick run starts from the drain levels of the quiet cycle, the bias nodes at rest
    start = {node: levels[node] for node in (*DRAINS, "itank")}
    start[GATES[0]], start[GATES[1]] = initial[GATES[0]], initial[GATES[1]]
    return {"period": period, "frequency": 1 / period, "samples": samples, "levels": levels,
            "gains": gains, "swings": swings, "start": start, "cpu": cpu}


def probe_shape(start, current, shape):
    """PWL points of one probe: a pulse of PROBE_WIDTH, or a doublet of the same width whose halves cancel."""
    stop = start + PROBE_WIDTH
    if shape == "pulse":
        return [(0.0, 0.0), (start, 0.0), (start + PROBE_EDGE, current), (stop - PROBE_EDGE, current), (stop, 0.0)]
    if shape == "doublet":
        middle = start + PROBE_WIDTH / 2
        return [(0.0, 0.0), (start, 0.0), (start + PROBE_EDGE, current), (middle - PROBE_EDGE / 2, current),
                (middle + PROBE_EDGE / 2, -current), (stop - PROBE_EDGE, -current), (stop, 0.0)]
    raise ValueError(f"unknown probe shape {shape}")


def kick_currents(kicks, period, back=KICK_BACK):
    """PWL points of the kick current into each node.

    Each kick is a 5 ps pulse of its charge, centred on its time, and the
    same charge is then drawn back evenly over `back` whole cycles. The net
    charge of a kick is zero, so it leaves nothing on the centre taps and the
    bias filters, whose slow return would otherwise run on into the next
    kicks. What the kick reads is therefore the ISF less its mean, and the
    mean comes from the probe gains.
    """
    shapes = {}
    span = back * period
    for time, _, node, charge, _ in kicks:
        start, level = time - 3e-12, charge / 5e-12
        drawn = -charge / (span + 1e-12)
        points = shapes.setdefault(node, [(0.0, 0.0)])
        if start <= points[-1][0]:
            raise ValueError(f"kicks on {node} overlap")
        points += [(start, 0.0), (start + 1e-12, level), (start + 5e-12, level), (start + 6e-12, drawn),
                   (start + 6e-12 + span, drawn), (start + 7e-12 + span, 0.0)]
    return shapes


def kick_schedule(period, count, half):
    """(time, kind, node, charge, index) of each kick, one every KICK_SPACING cycles.

    Each site gets count full kicks, whose phases as seen from d1 or g1 step
    through the cycle (a kick on d2 half a cycle later), and `half`
    half-charge kicks, each a repeat of an evenly chosen full kick on the
    same node and phase, right after it. Drain and gate kicks alternate in
    time. The sign turns from one kick of a site to the next, so the slow
    settling of the bias nodes that each kick leaves largely cancels, and
    the error of a slow drift lands near harmonic count/2, beyond the fit.
    The nodes run 1, 2, 2, 1, so each takes both signs.

    The phases step by (1 + KICK_LAP) / count of a cycle, so the comb laps
    itself by KICK_LAP cycles and leaves no gap when the run's period is a
    little off the one given: 30 fs moves the last kick by 0.07 cycles.
    """
    if count < 8 or count % 4 or not 0 <= half <= count:
        raise ValueError(f"{count} full and {half} half kicks make no schedule")
    repeats = {round(j * count / half) for j in range(half)} if half else set()
    order = []
    for k in range(count):
        order.append((k, False))
        if k in repeats:
            order.append((k, True))
    kicks = []
    sequence = [(k, is_half, side) for k, is_half in order for side in ("drain", "gate")]
    for slot, (k, is_half, side) in enumerate(sequence):
        nodes = DRAINS if side == "drain" else GATES
        second = k % 4 in (1, 2)
        offset = (k * (1 + KICK_LAP) / count + 0.5 * second) % 1
        time = KICK_START + (slot * KICK_SPACING + offset) * period
        charge = KICK_CHARGE[side] * (0.5 if is_half else 1.0) * (-1) ** k
        kicks.append((time, f"{side}_half" if is_half else side, nodes[second], charge, k))
    return kicks


def trap_period(period, step, target):
    """Period of an oscillation run at step `target`, from one run at `step` (trapezoidal dispersion).

    The trapezoidal rule lengthens a period T by (2 pi h / T)^2 / 12 at a
    step h, which is 0.13% at 5 ps and 4 GHz.
    """
    if not period > 0 or not step > 0 or not target > 0:
        raise ValueError("period and steps must be positive")
    stretch = lambda h: 1 + (2 * math.pi * h / period) ** 2 / 12
    return period * stretch(target) / stretch(step)


def kick_run(corner, mode, band, period, plan, initial, tag, vtune_i=None):
    """ISF samples of the drain and gate nodes, mapped onto d1 and g1, in rad/C, and the CPU seconds.

    period is the slow run's, at SLOW_STEP. The kicks are timed on the
    period that the finer step of this run will give.
    """
    name = f"{tag}_kick_{mode}_b{band}"
    step = math.floor(period / plan["steps"] * 1e15) * 1e-15
    kicks = kick_schedule(trap_period(period, SLOW_STEP, step), plan["kicks"], plan["half"])
    shapes = kick_currents(kicks, period)
    sources = [f"Ikick_{k} 0 {node} {pwl(points)}" for k, (node, points) in enumerate(shapes.items())]
    sources.append(initial_conditions(initial))
    stop = kicks[-1][0] + KICK_TAIL * period
    text = oscillator_text(corner, mode, band, stop, step, sources + [".save v(d1) v(d2)"],
                           write_lines(name, DRAINS), name, vtune_i)
    time, data, cpu = waveform(corner, name, text, 2, minutes=40)
    rising = rising_crossings(time, data[:, 0] - data[:, 1])
    falling = rising_crossings(time, data[:, 1] - data[:, 0])
    if rising.size < 20:
        raise Failure(f"{name}: the oscillator did not run")
    offsets = [math.pi if node in (DRAINS[1], GATES[1]) else 0.0 for _, _, node, _, _ in kicks]
    jumps = kick_jumps(rising, falling, [(at, kind.split("_")[0], offset, charge)
                                         for (at, kind, _, charge, _), offset in zip(kicks, offsets)])
    samples = {"drain": [], "gate": [], "drain_half": [], "gate_half": []}
    for (_, kind, _, charge, _), offset, (phase, shift) in zip(kicks, offsets, jumps):
        samples[kind].append(((phase + offset) % (2 * math.pi), shift / charge))
    return samples, cpu


def isf_from(samples, harmonics):
    """Fourier fit of ISF samples and its residual as a share of the fit's rms.

    The samples must cover the cycle: a gap of more than 2.5 times the mean
    step fails, because the fit is then free to swing inside it.
    """
    phase, value = zip(*samples)
    ordered = np.sort(np.mod(finite(phase, "ISF phases"), 2 * math.pi))
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * math.pi))
    if np.max(gaps) > 2.5 * 2 * math.pi / len(ordered):
        raise ValueError(f"ISF samples leave a gap of {np.max(gaps):.2f} rad in the cycle")
    series = fourier_fit(phase, value, harmonics)
    residual = np.asarray(value) - fourier_value(series, phase)
    return series, float(np.sqrt(np.mean(residual ** 2)) / isf_rms(series))


def half_ratio(samples, series):
    """Half-charge kicks against the fit of the full ones, per unit charge (1 when linear).

    A least-squares gain over all half kicks, so each counts with the square
    of the fit where it sits, and a kick on a flank, where a small error of
    phase reads as a large one of size, counts little.
    """
    if not samples:
        raise ValueError("no half-charge kicks to compare")
    phase, value = (finite(x, "half kicks") for x in zip(*samples))
    full = fourier_value(series, phase)
    if not np.sum(full ** 2) > 0:
        raise ValueError("the fit is zero at every half kick")
    return float(np.sum(value * full) / np.sum(full ** 2))


def worst_residual(residuals):
    """Largest fit residual of the sites and modes; a missing or not-a-number value fails."""
    return float(np.max(finite(list(residuals), "fit residuals")))


def ratio_span(ratios):
    """(least, largest) half-kick ratio of the sites and modes; a missing or not-a-number value fails."""
    values = finite(list(ratios), "half-kick ratios")
    return float(np.min(values)), float(np.max(values))


# ----------------------------------------------------------------------------
# Noise decks
# ----------------------------------------------------------------------------
def top_node(lines, cell, node):
    """Name in the oscillator deck of a node inside a leaf cell of cells/vco.sp."""
    cell_ports, _ = subckt(lines, cell)
    vco_ports, vco_body = subckt(netlist_lines(ROOT / "cells" / f"{VCO_CELL}.sp"), VCO_CELL)
    instance = next((line.split() for line in vco_body if line.split()[-1].lower() == cell.lower()), None)
    if instance is None:
        raise Failure(f"{VCO_CELL} has no instance of {cell}")
    if node not in cell_ports:
        return f"xv.{instance[0].lower()}.{node}"
    net = instance[1 + cell_ports.index(node)]
    return net if net in vco_ports else f"xv.{net}"


def noise_control(runs, name):
    """One single-frequency .noise run for each (output, source, frequency), each written to a file."""
    lines = ["set num_threads=1", "set filetype=ascii", "set sqrnoise"]
    for k, (output, source, frequency) in enumerate(runs):
        lines += [f"noise {output} {source} lin 1 {frequency:.6e} {frequency:.6e} 1", f"write {name}_{k}.raw"]
    return lines


def pair_noise(corner, lines, samples, phases, tag):
    """White and flicker drain noise of the pair at each phase (A^2/Hz), with the replaced points."""
    _, body = subckt(lines, CORE_CELL)
    words = next((line.split() for line in body if line.split()[0].upper() == PAIR[0]), None)
    if words is None or PAIR_MODEL not in words:
        raise Failure(f"{PAIR[0]} of {CORE_CELL} is not a {PAIR_MODEL}")
    params = " ".join(w for w in words[words.index(PAIR_MODEL) + 1:] if "=" in w)
    drain, gate = top_node(lines, CORE_CELL, words[1]), top_node(lines, CORE_CELL, words[2])
    if drain not in samples or gate not in samples:
        raise Failure(f"no waveform of {drain} or {gate} for the pair's bias points")
    name = f"{tag}_pair"
    deck = [f"* {name}: {PAIR[0]} at {phases} phases of the cycle", f'.include "{corner.header}"']
    runs = []
    for j in range(phases):
        i = j * 64 // phases
        deck += [f"Xp{j} dp{j} gp{j} 0 0 {PAIR_MODEL} {params}", f"Vgp{j} gp{j} 0 {samples[gate][i]:.5f}",
                 f"Rsp{j} dp{j} sp{j} {SENSE_OHMS} noisy=0", f"Vsp{j} sp{j} 0 {samples[drain][i]:.5f} ac 1"]
        runs.append((f"v(dp{j})", f"Vsp{j}", F_OFFSET))
    control = noise_control(runs, name) + ["op"] + [f"print @m.xp{j}.m{PAIR_MODEL}[gds]" for j in range(phases)]
    text = "\n".join(deck + [".control", *control, ".endc", ".end"]) + "\n"
    output, values = simulate(corner, name, text, minutes=10)
    white, flicker, replaced = [], [], []
    for j in range(phases):
        terms = noise_terms(read_raw(corner.folder / f"{name}_{j}.raw")).get(f"m.xp{j}.m{PAIR_MODEL}")
        if not terms or "id" not in terms:
            raise Failure(f"{name}: no channel noise at phase {j}")
        rest, low, channel = split_terms(terms, SENSE_OHMS ** -2)
        if needs_replacing(channel):
            channel = replaced_thermal(printed(output, f"@m.xp{j}.m{PAIR_MODEL}[gds]"), corner.temp)
            replaced.append(f"{PAIR[0].lower()} at {2 * math.pi * j / phases:.2f} rad")
        if not math.isfinite(rest + low):
            raise Failure(f"{name}: noise at phase {j} is not a number")
        white.append(channel + max(rest, 0.0))
        flicker.append(max(low, 0.0))
    return np.array(white), np.array(flicker), replaced, values["ngspice_cpu_s"]


def network_text(corner, mode, band, lines, levels, gains, tag, vtune_i=None):
    """Every stationary source: the oscillator deck without the pair, the divider and its loads, ports shorted."""
    core_ports, core_body = subckt(lines, CORE_CELL)
    passive = [line for line in core_body if line.split()[0].upper() not in PAIR]
    if len(passive) != len(core_body) - len(PAIR):
        raise Failure(f"{CORE_CELL} no longer holds {', '.join(PAIR)}")
    vco_ports, vco_body = subckt(netlist_lines(ROOT / "cells" / f"{VCO_CELL}.sp"), VCO_CELL)
    vco_body = [re.sub(rf"\b{CORE_CELL}\b", f"{CORE_CELL}_network", line) for line in vco_body]

    vmid = corner.vdd / 2
    text = vco.oscillator_deck(corner, mode, band, [vmid if vtune_i is None else vtune_i], [vmid], tag=tag)
    body = [line for line in text.split("\n.control")[0].splitlines()[1:] if not line.startswith(".include")]
    instance = [k for k, line in enumerate(body) if line.split() and line.split()[-1] == VCO_CELL]
    divider = [k for k, line in enumerate(body) if line.split() and line.split()[-1] == DIVIDER_CELL]
    tuning = [k for k, line in enumerate(body) if re.match(r"R\w+ \w+ vtune_[ip] ", line)]
    if len(instance) != 1 or len(divider) != 1 or len(tuning) != 2:
        raise Failure("the vco bench's oscillator deck no longer has its Xv, divider and tuning lines")
    body[instance[0]] = body[instance[0]].rsplit(" ", 1)[0] + f" {VCO_CELL}_network"
    for k in tuning:
        body[k] += " noisy=0"
    del body[divider[0]]
    # the divider's buffers and wires go with it, since their inputs would float
    load = set(vco.divider_load())
    body = [line for line in body if line not in load]

    deck = [f"* {tag}: tank network without the pair", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
            f".subckt {CORE_CELL}_network {' '.join(core_ports)}", *passive, f".ends {CORE_CELL}_network",
            f".subckt {VCO_CELL}_network {' '.join(vco_ports)}", *vco_body, f".ends {VCO_CELL}_network", *body]

    # tank ports shorted through 1 mohm to their mean levels, common and differential parts apart
    deck += [f"Rsd1 {DRAINS[0]} nd {SENSE_OHMS} noisy=0", f"Rsd2 {DRAINS[1]} nd {SENSE_OHMS} noisy=0",
             f"Rsdc nd ndc {SENSE_OHMS} noisy=0", f"Vdc ndc 0 {levels[DRAINS[0]]:.5f} ac 1",
             f"Rsg1 {GATES[0]} ng {SENSE_OHMS} noisy=0", f"Rsg2 {GATES[1]} ng {SENSE_OHMS} noisy=0",
             f"Rsgc ng ngc {SENSE_OHMS} noisy=0", f"Vgc ngc 0 {levels[GATES[0]]:.5f}"]

    # a 1 Gohm probe across each bank transistor and each switch of the core gives its transfer for the
    # 4kT*gds replacement
    _, bank_body = subckt(lines, "bank")
    switches = [(path, top_node(lines, "bank", drain), top_node(lines, "bank", source), model)
                for path, drain, source, model in mosfets(bank_body, "xv.xbank")]
    switches += [(path, top_node(lines, CORE_CELL, drain), top_node(lines, CORE_CELL, source), model)
                 for path, drain, source, model in mosfets(passive, "xv.xcore")]
    deck += [f"Rprobe{k} {drain} {source} {PROBE_OHMS:.0e}" for k, (_, drain, source, _) in enumerate(switches)]

    # frequency read-out in MHz: gain times node voltage, one VCVS a term, summed in series
    previous = "0"
    for k, (label, _, _, _, reads) in enumerate(PROBES):
        for j, (node, share) in enumerate(reads):
            if label == CURRENT_PROBE:
                control, gain = "nd ndc", gains[label] * share / SENSE_OHMS
            else:
                control, gain = f"{node} 0", gains[label] * share
            deck.append(f"Efm{k}_{j} fm{k}_{j} {previous} {control} {gain / 1e6:.6e}")
            previous = f"fm{k}_{j}"
    return deck, previous, switches


def mosfets(body, prefix):
    """(path, drain, source, model) of each kit transistor in a subcircuit body."""
    out = []
    for line in body:
        words = line.split()
        model = next((w for w in words[1:] if re.match(r"sky130_fd_pr__[np]fet", w)), None)
        if words[0][0].lower() == "x" and model:
            out.append((f"{prefix}.{words[0].lower()}", words[1], words[3], model))
    return out


def network_noise(corner, mode, band, lines, levels, gains, f0, harmonics, tag, vtune_i=None):
    """Port noise of each stationary source at each harmonic, and its frequency noise at 1 MHz.

    Returns {device: {port: [density at n*f0]}} in A^2/Hz, {device: (white,
    flicker)} frequency noise in Hz^2/Hz, the replaced devices and the CPU
    seconds.
    """
    name = f"{tag}_network_{mode}_b{band}"
    deck, output, switches = network_text(corner, mode, band, lines, levels, gains, name, vtune_i)
    ports = ("drain_dm", "drain_cm", "gate_dm", "gate_cm")
    outputs = (f"v({DRAINS[0]},{DRAINS[1]})", "v(nd)", f"v({GATES[0]},{GATES[1]})", "v(ng)")
    runs = [(out, "Vdc", n * f0) for n in range(1, harmonics + 1) for out in outputs]
    control = noise_control(runs, name)
    control += ["alter Rsgc 1e12", f"noise v({output}) Vdc lin 1 {F_OFFSET:.6e} {F_OFFSET:.6e} 1",
                f"write {name}_fm.raw", "op"]
    control += [f"print @m.{path}.m{model}[gds]" for path, _, _, model in switches]
    text = "\n".join(deck + [".control", *control, ".endc", ".end"]) + "\n"
    output_text, values = simulate(corner, name, text, minutes=10)
    replaced = set()

    def densities(path, scale):
        terms = noise_terms(read_raw(path))
        out = {}
        for device, parts in terms.items():
            if device.startswith("rprobe"):
                continue
            white, flicker, channel = split_terms(parts, scale)
            if channel is not None:
                if needs_replacing(channel):
                    channel = replacement(device, terms, output_text, switches) * scale
                    replaced.add(device)
                white += channel
            if not math.isfinite(white + flicker):
                raise Failure(f"{path.name}: noise of {device} is not a number")
            out[device] = (max(white, 0.0), max(flicker, 0.0))
        return out

    table = {}
    for k in range(len(runs)):
        n, port = k // len(outputs), ports[k % len(outputs)]
        for device, (white, flicker) in densities(corner.folder / f"{name}_{k}.raw", SENSE_OHMS ** -2).items():
            table.setdefault(device, {}).setdefault(port, [0.0] * harmonics)[n] = white + flicker
    fm = densities(corner.folder / f"{name}_fm.raw", 1e12)
    return table, fm, sorted(replaced), values["ngspice_cpu_s"]


def replacement(device, terms, output, switches):
    """4kT*gds for a bank or core switch whose channel noise reads negative, through its probe's transfer."""
    path = device.split(".", 1)[1].rsplit(".", 1)[0]
    k = next((k for k, (p, _, _, _) in enumerate(switches) if p == path), None)
    if k is None or f"rprobe{k}" not in terms:
        raise Failure(f"{device} has a negative channel noise and no probe beside it")
    probe = sum(float(v[0]) for v in terms[f"rprobe{k}"].values())
    return probe * printed(output, f"@{device}[gds]") * PROBE_OHMS


# ----------------------------------------------------------------------------
# Phase noise of one mode
# ----------------------------------------------------------------------------
def analyse(corner, mode, band, plan, tag, vtune_i=None):
    """Phase noise at 1 MHz of one mode and band, with every source's share."""
    lines = netlist_lines(corner.netlist)
    bank = bank_groups(lines + netlist_lines(KIT_CELLS))
    cpu = {}
    initial, cpu["start"] = start_levels(corner, mode, band, tag, vtune_i)
    slow = slow_run(corner, mode, band, initial, tag, vtune_i)
    cpu["slow"] = slow["cpu"]
    samples, cpu["kick"] = kick_run(corner, mode, band, slow["period"], plan, slow["start"], tag, vtune_i)
    drain, drain_residual = isf_from(samples["drain"], plan["harmonics"])
    gate, gate_residual = isf_from(samples["gate"], plan["harmonics"])

    # The mean of the drain ISF is the low-frequency path through the centre
    # tap, taken from the probe's static gain, since the kicks draw their
    # charge back.
    slow_mean = 2 * math.pi * slow["gains"]["tank_current"]
    drain_full = (slow_mean, drain[1], drain[2])

    phases = plan["phases"]
    white, flicker, replaced, cpu["pair"] = pair_noise(corner, lines, slow["samples"], phases, f"{tag}_{mode}")
    isf = fourier_value(drain_full, 2 * math.pi * np.arange(phases) / phases)
    pair_white, pair_flicker = cyclostationary_power(isf, white, flicker)
    powers = {PAIR_GROUP: [2 * pair_white, 2 * pair_flicker]}

    table, fm, swapped, cpu["network"] = network_noise(corner, mode, band, lines, slow["levels"], slow["gains"],
                                                       slow["frequency"], plan["harmonics"], tag, vtune_i)
    drain_amp, gate_amp = harmonic_amplitudes(drain), harmonic_amplitudes(gate)
    for device in set(table) | set(fm):
        group = group_of(device, bank)
        ports = table.get(device, {})
        fast = 0.0
        for side, amplitudes in (("drain", drain_amp), ("gate", gate_amp)):
            empty = [0.0] * plan["harmonics"]
            odd, even = ports.get(f"{side}_dm", empty), ports.get(f"{side}_cm", empty)
            fast += harmonic_power(amplitudes, [odd[n] if n % 2 == 0 else even[n] for n in range(plan["harmonics"])])
        fm_white, fm_flicker = fm.get(device, (0.0, 0.0))
        entry = powers.setdefault(group, [0.0, 0.0])
        entry[0] += fast + (2 * math.pi) ** 2 * fm_white
        entry[1] += (2 * math.pi) ** 2 * fm_flicker

    white_total = sum(p[0] for p in powers.values())
    flicker_total = sum(p[1] for p in powers.values())
    return {
        "pn_1mhz_dbc": phase_noise_dbc(white_total + flicker_total),
        "flicker_corner_hz": flicker_corner(white_total, flicker_total),
        "sources": {group: phase_noise_dbc(sum(p)) for group, p in powers.items() if sum(p) > 0},
        "flicker_sources": {group: phase_noise_dbc(p[1]) for group, p in powers.items() if p[1] > 0},
        "bank_devices": {group: list(bank.values()).count(group) for group in sorted(set(bank.values()))},
        "frequency": slow["frequency"],
        "gains": slow["gains"],
        "swings": slow["swings"],
        "drain_isf_rms": isf_rms(drain_full),
        "gate_isf_rms": isf_rms(gate),
        "drain_kick_mean": drain[0],
        "drain_fit_residual": drain_residual,
        "gate_fit_residual": gate_residual,
        "drain_half_ratio": half_ratio(samples["drain_half"], drain),
        "gate_half_ratio": half_ratio(samples["gate_half"], gate),
        "drain_harmonics": harmonic_amplitudes(drain_full),
        "gate_harmonics": harmonic_amplitudes(gate),
        "replaced": replaced + [f"{device.split('.', 1)[1].rsplit('.', 1)[0]} at its operating point"
                                for device in swapped],
        "cpu": cpu,
    }


# ----------------------------------------------------------------------------
# Figures of both modes
# ----------------------------------------------------------------------------
def slug(group):
    return re.sub(r"[^a-z0-9]+", "_", group)


def mode_figures(results):
    """Printed figures of the analyse results of both modes, prefixed by mode, and the dual-tank advantage."""
    figures = {}
    for group, count in results["dual"]["bank_devices"].items():
        figures[f"bank_{slug(group)}_devices"] = count
    for mode, result in results.items():
        figures[f"{mode}_f_ghz"] = result["frequency"] / 1e9
        figures[f"{mode}_pn_1mhz_dbc"] = result["pn_1mhz_dbc"]
        figures[f"{mode}_flicker_corner_hz"] = result["flicker_corner_hz"]
        figures[f"{mode}_replaced_points"] = len(result["replaced"])
        for key in ("drain_isf_rms", "gate_isf_rms", "drain_kick_mean", "drain_fit_residual", "gate_fit_residual",
                    "drain_half_ratio", "gate_half_ratio"):
            figures[f"{mode}_{key}"] = result[key]
        for run, seconds in result["cpu"].items():
            figures[f"{mode}_cpu_{run}_s"] = seconds
        for label, gain in result["gains"].items():
            figures[f"{mode}_gain_{label}"] = gain
        for label, swing in result["swings"].items():
            figures[f"{mode}_probe_swing_{label}_mv"] = swing * 1e3
        for group, level in sorted(result["sources"].items()):
            figures[f"{mode}_src_{slug(group)}_dbc"] = level
        sums = family_sums(result["sources"])
        figures[f"{mode}_core_dbc"] = sums["core"]
        figures[f"{mode}_tuning_path_dbc"] = sums["tuning_path"]
        figures[f"{mode}_tuning_under_core_db"] = sums["core"] - sums["tuning_path"]
    figures["pn_advantage_db"] = results["fallback"]["pn_1mhz_dbc"] - results["dual"]["pn_1mhz_dbc"]

    # worst ISF fit over both modes and both sites
    residuals = [results[mode][f"{site}_fit_residual"] for mode in MODES for site in ("drain", "gate")]
    ratios = [results[mode][f"{site}_half_ratio"] for mode in MODES for site in ("drain", "gate")]
    figures["isf_fit_residual_max"] = worst_residual(residuals)
    figures["isf_half_ratio_min"], figures["isf_half_ratio_max"] = ratio_span(ratios)
    return figures


def replaced_lines(results):
    return [f"replaced {mode}: {entry} takes 4kT*gds in place of the kit's negative channel noise"
            for mode, result in results.items() for entry in result["replaced"]]


def write_sources(path, results):
    """Each source group's phase noise at 1 MHz in both modes, for the datasheet and the plot."""
    groups = sorted(set(results["dual"]["sources"]) | set(results["fallback"]["sources"]))
    rows = ["source,dual_dbc,fallback_dbc"]
    for group in groups:
        rows.append(",".join([group] + [f"{results[m]['sources'].get(group, float('nan')):.2f}" for m in MODES]))
    Path(path).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Divider and output path
# ----------------------------------------------------------------------------
# Edge nodes of the divider bench's chain, in the order that an edge passes
# them. A pair is a differential CML output, crossing at zero. The flip-flop's
# latch node behind its transmission gates is left out: its DC currents at
# the crossing do not carry its charge, so the estimate cannot read it.
FEEDBACK_EDGES = [("qp", "qn"), ("xclk_fb.pair_n",), ("xclk_fb.slice",), ("xclk_fb.mid",), ("clk_fb",),
                  ("xtspc_1g.pre",), ("xtspc_1g.hold",), ("fb_1g_b",), ("fb_1g",),
                  ("xtspc_500m.pre",), ("xtspc_500m.hold",), ("fb_500m_b",), ("fb_500m",),
                  ("xdiv4.xff1.a_27_47#",), ("xdiv4.xff1.a_193_47#",), ("xdiv4.xff1.a_1283_21#",), ("fbi",)]
OUTPUT_EDGES = [("ip", "in"), ("xclk_i.pair_n",), ("xclk_i.slice",), ("xclk_i.mid",), ("clk_i",),
                ("xtree_i.mid",), ("xtree_i.drive",)]
F_REF            = 125e6
F_OUT            = 2e9
DIVIDER_STOP     = 16e-9
DIVIDER_STEP     = 2e-12
DIVIDER_NOISE_HZ = 1e9
MIN_NODE_F       = 0.5e-15          # node capacitance that the crossing current may give
MAX_NODE_F       = 1e-12


def jitter_floor_dbc(variance, frequency):
    """White phase noise of a clock whose edges carry independent timing errors of this variance (s^2)."""
    if not variance >= 0 or not frequency > 0:
        raise ValueError("a jitter floor needs a variance and a frequency")
    return 10 * math.log10((2 * math.pi * frequency) ** 2 * max(variance, 1e-60) / frequency)


def transition_variance(density, current, slew, swing):
    """Timing variance of one edge: white current noise integrated on the node while it moves.

    density: white noise current into the node (A^2/Hz, one-sided); current:
    net current charging the node at the crossing (A); slew (V/s); swing (V).
    The node integrates the noise from the start of its move to the crossing,
    swing / (2 slew), on a capacitance current / slew.
    """
    if not density >= 0 or not current != 0 or not slew != 0 or not swing > 0:
        raise ValueError("an edge needs a noise density, a charging current, a slew and a swing")
    duration = swing / (2 * abs(slew))
    return density * duration / (2 * current ** 2)


def flat_devices(lines, top):
    """Every transistor and resistor under the top-level lines, as (path, kind, model, params, nodes).

    Subcircuits are expanded through the netlist; kit transistors and kit
    resistors are kept whole. nodes holds the flattened drain, gate, source,
    bulk (transistors) or the two ends (resistors).
    """
    cells = {}
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            cells[words[1].lower()] = subckt(lines, words[1])

    def expand(body, prefix, mapping):
        out = []
        for line in body:
            words = [w for w in line.split() if "=" not in w]
            params = " ".join(w for w in line.split() if "=" in w)
            name = words[0].lower()
            path = f"{prefix}{name}"
            flat = [mapping.get(w.lower(), f"{prefix}{w.lower()}" if prefix else w.lower()) for w in words[1:-1]]
            model = words[-1].lower()
            if name[0] == "x" and re.match(r"sky130_fd_pr__[np]fet", model):
                out.append((path, "mos", model, params, flat))
            elif name[0] == "x" and re.match(r"sky130_fd_pr__res", model):
                out.append((path, "res", model, params, flat))
            elif name[0] == "x" and model in cells:
                ports, inner = cells[model]
                out += expand(inner, f"{path}.", dict(zip((p.lower() for p in ports), flat)))
        return out

    return expand(top, "", {"0": "0"})


def divider_noise(corner):
    """Phase-noise floors that the divider chain and the output path add, estimates from .noise.

    Returns {"div_noise_dbc": floor of the 125 MHz feedback at the detector,
    "out_noise_dbc": floor of the delivered 2 GHz clock}, with the CPU seconds.
    """
    name = "divider_noise"
    body = divider.body(corner, 4.0).split(".control")[0]
    nets = sorted({n for edge in FEEDBACK_EDGES + OUTPUT_EDGES for n in edge})
    lines = netlist_lines(corner.netlist) + netlist_lines(KIT_CELLS)
    top = [line.strip() for line in body.splitlines() if line.strip() and line.strip()[0].lower() == "x"]
    devices = flat_devices(lines, top)
    on_edge = {net: [d for d in devices if (d[1] == "mos" and net in (d[4][0], d[4][2])) or
                     (d[1] == "res" and net in d[4][:2])] for net in nets}
    for net, found in on_edge.items():
        if not found:
            raise Failure(f"no device drives the edge node {net}")
    probes = sorted({n for found in on_edge.values() for d in found for n in d[4][:4 if d[1] == "mos" else 2]} | set(nets))
    probes = [n for n in probes if n != "0"]
    control = ["set num_threads=1", "set wr_singlescale", f"tran {DIVIDER_STEP:.1e} {DIVIDER_STOP:.3e} 0 {DIVIDER_STEP:.1e}",
               f"wrdata {name}.txt " + " ".join(f"v({n})" for n in probes)]
    text = deck_text(corner, f"* {name}: divider chain at 4 GHz", body, control)
    time, data, cpu = waveform(corner, name, text, len(probes))
    column = {n: data[:, k] for k, n in enumerate(probes)}
    column["0"] = np.zeros_like(time)

    # the last rising and falling crossing of each edge node, at the middle of its swing
    crossings = []
    late = time > DIVIDER_STOP - 10e-9
    for edge in FEEDBACK_EDGES + OUTPUT_EDGES:
        signal = column[edge[0]] - column[edge[1]] if len(edge) == 2 else column[edge[0]]
        if len(edge) == 1:
            signal = signal - 0.5 * (signal[late].max() + signal[late].min())
        for direction in (1, -1):
            found = rising_crossings(time[late], direction * signal[late])
            if found.size == 0:
                raise Failure(f"{name}: {edge[0]} does not switch")
            at = found[-1]
            slew = np.interp(at, time[1:], np.diff(signal) / np.diff(time))
            swing = float(np.ptp(signal[late]))
            crossings.append((edge, at, slew, swing))

    # noise and current of each device at each crossing
    points = []
    for index, (edge, at, _, _) in enumerate(crossings):
        for net in edge:
            for device in on_edge[net]:
                points.append((index, net, device, {n: float(np.interp(at, time, column[n])) for n in device[4][:4]
                                                     if n in column}))
    densities, currents, replaced, used = device_noise(corner, points)
    cpu += used

    variance = {"feedback": 0.0, "output": 0.0}
    shares = {}
    for index, (edge, at, slew, swing) in enumerate(crossings):
        path = "feedback" if edge in FEEDBACK_EDGES else "output"
        sides = []
        for net in edge:
            members = [k for k, p in enumerate(points) if p[0] == index and p[1] == net]
            density = sum(densities[k] for k in members)
            current = sum(currents[k] for k in members)
            side_slew = np.interp(at, time[1:], np.diff(column[net]) / np.diff(time))
            sides.append((density, current, side_slew))
        if len(edge) == 1:
            density, current, _ = sides[0]
            share = 0.5 * transition_variance(density, current, slew, swing)
        else:
            # each side integrates its own noise on its own capacitance; the pair's slew reads it
            voltage = sum(transition_variance(d, i, s, swing / 2) * s ** 2 for d, i, s in sides)
            share = 0.5 * voltage / slew ** 2
        for _, current, side_slew in sides:
            if not MIN_NODE_F <= current / side_slew <= MAX_NODE_F:
                raise Failure(f"{name}: {edge[0]} reads {current / side_slew * 1e15:.3g} fF from its crossing current")
        variance[path] += share
        shares[edge[0]] = shares.get(edge[0], 0.0) + share
    return {"div_noise_dbc": jitter_floor_dbc(variance["feedback"], F_REF),
            "out_noise_dbc": jitter_floor_dbc(variance["output"], F_OUT),
            "feedback_jitter_fs": math.sqrt(variance["feedback"]) * 1e15,
            "output_jitter_fs": math.sqrt(variance["output"]) * 1e15,
            "nodes_fs": {net: math.sqrt(v) * 1e15 for net, v in shares.items()},
            "replaced": replaced, "cpu_s": cpu}


def deck_text(corner, title, body, control):
    return "\n".join([title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', body.strip(),
                      ".control", *control, ".endc", ".end"]) + "\n"


def device_noise(corner, points):
    """White drain noise (A^2/Hz) and current into the edge node (A) of each (crossing, node, device, bias)."""
    name = "divider_devices"
    deck = [f"* {name}: edge devices at their crossing biases", f'.include "{corner.header}"']
    runs = []
    for k, (_, net, (path, kind, model, params, nodes), bias) in enumerate(points):
        level = [bias.get(n, 0.0) for n in nodes[:4]]
        if kind == "mos":
            deck += [f"Xd{k} dd{k} gd{k} sd{k} bd{k} {model} {params}", f"Rsd{k} dd{k} ed{k} {SENSE_OHMS} noisy=0",
                     f"Ved{k} ed{k} 0 {level[0]:.5f} ac 1", f"Vgd{k} gd{k} 0 {level[1]:.5f}",
                     f"Vsd{k} sd{k} 0 {level[2]:.5f}", f"Vbd{k} bd{k} 0 {level[3]:.5f}"]
        else:
            deck += [f"Xd{k} dd{k} sd{k} 0 {model} {params}", f"Rsd{k} dd{k} ed{k} {SENSE_OHMS} noisy=0",
                     f"Ved{k} ed{k} 0 {level[0]:.5f} ac 1", f"Vsd{k} sd{k} 0 {level[1]:.5f}"]
        runs.append((f"v(dd{k})", f"Ved{k}", DIVIDER_NOISE_HZ))
    control = noise_control(runs, name) + ["op"] + [f"print i(ved{k})" for k in range(len(points))]
    control += [f"print @m.xd{k}.m{p[2][2]}[gds]" for k, p in enumerate(points) if p[2][1] == "mos"]
    text = "\n".join(deck + [".control", *control, ".endc", ".end"]) + "\n"
    output, values = simulate(corner, name, text, minutes=10)
    densities, currents, replaced = [], [], []
    for k, (_, net, (path, kind, model, _, nodes), _) in enumerate(points):
        terms = noise_terms(read_raw(corner.folder / f"{name}_{k}.raw"))
        own = {device: parts for device, parts in terms.items() if re.match(rf"[mr]\.xd{k}\.", device)}
        if not own:
            raise Failure(f"{name}: no noise of {path}")
        total = 0.0
        for device, parts in own.items():
            white, _, channel = split_terms(parts, SENSE_OHMS ** -2)
            if channel is not None and needs_replacing(channel):
                channel = replaced_thermal(printed(output, f"@m.xd{k}.m{model}[gds]"), corner.temp)
                replaced.append(f"{path} at its crossing")
            total += max(white, 0.0) + (channel or 0.0)
        densities.append(total)
        # the sense source takes the current that leaves the device at its first terminal
        leaving = printed(output, f"i(ved{k})")
        currents.append(leaving if net == nodes[0] else -leaving)
    return densities, currents, replaced, values["ngspice_cpu_s"]
