# ----------------------------------------------------------------------------
# tuning.py            Band choice, tuning fits and held-level staircases
# ----------------------------------------------------------------------------
"""Tuning steps that the model, loop and noise stages share.

The pure steps fit held or ramped tuning points and take the trim's codes
as the control logic would. The runs choose the band nearest 4 GHz by a walk
over the bank and hold the oscillator at chosen tuning levels.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import vco  # noqa: E402

F_TARGET  = 4.000e9
F_REF     = 125e6
N_DIV     = 32
N0        = 25                        # trim count step at the nominal gain, as the logic
COUNTS_HZ = 4 * 128 / (N_DIV * F_REF)  # counts a window per Hz of oscillator
BANDS     = 16
MODES     = ("dual", "fallback")

SETTLED_SPAN   = 0.1                  # V either side of the lock estimate, held levels
PROP_TABLE     = (-0.2, -0.1, 0.1, 0.2)  # V about vcm, proportional table steps beside the trim's
TUNE_POINTS    = [round(0.4 + 0.1 * k, 1) for k in range(11)]
TUNE_RAMP      = (0.3, 1.7)           # V, vtune_i ramp that covers TUNE_POINTS; the
                                      # equivalent voltage lags it by up to 0.21 V at ff
GAIN_STEP      = 0.1                  # V of vtune_p either side of vcm, gain about lock

# First band of every walk. The calibration's search starts in band 8 too
# (BAND_START, rtl/pll_ctrl.sv), so the model bench's search reuses the ramp.
START_BAND = 8

# Rise of (F_TARGET / f)^2 a band code at vdd/2, which predicts the second
# band of a walk. Over bands 3 to 8 it read 0.016 at ff_n40C_1v89, 0.019 to
# 0.020 at tt_27C_1v80 and 0.022 at ss_105C_1v71 (loop bench ramps). A wrong
# value costs a ramp, never the band.
BAND_STEP = 0.019


# ----------------------------------------------------------------------------
# Fits and codes
# ----------------------------------------------------------------------------
def quadratic(points, values):
    """f(x) = a + b*(x - x1) + c*(x - x1)^2 through three points, x1 the middle one."""
    if len(points) != 3 or len(values) != 3:
        raise ValueError("a quadratic needs exactly three points")
    if any(not math.isfinite(v) for v in (*points, *values)):
        raise ValueError("a tuning point is not a number")
    x0, x1, x2 = points
    f0, f1, f2 = values
    if not x0 < x1 < x2:
        raise ValueError("tuning points must rise")
    slope_low = (f1 - f0) / (x1 - x0)
    slope_high = (f2 - f1) / (x2 - x1)
    c = (slope_high - slope_low) / (x2 - x0)
    b = slope_low + c * (x1 - x0)
    return {"x1": x1, "a": f1, "b": b, "c": c}


def solve(fit, target):
    """x where the fit reaches target, nearest the middle point, with the slope and curvature there."""
    a, b, c = fit["a"], fit["b"], fit["c"]
    discriminant = b * b + 4 * c * (target - a)
    if discriminant < 0 or b == 0:
        raise ValueError(f"the fit never reaches {target:.6g}")
    root = 2 * (target - a) / (b + math.copysign(math.sqrt(discriminant), b))
    return {"x": fit["x1"] + root, "slope": b + 2 * c * root, "curvature": c}


def count_difference(f_low, f_high):
    """Count difference of the trim, as the logic's 128-cycle windows would read it."""
    return round((f_high - f_low) * COUNTS_HZ)


def trim_codes(dn, n0=N0):
    """Kp and Ki from the trim's count difference, as the logic sets them."""
    if dn < n0 / 4:
        raise ValueError(f"trim count difference {dn} is below n0/4, so the logic sets cal_fail")
    kp = round(32 * n0 / dn)
    if not 8 <= kp <= 63:
        raise ValueError(f"trim gives Kp {kp}, outside 8 to 63, so the logic sets cal_fail")
    return kp, min(31, (kp + 1) // 2)


def interpolate(points, values, x):
    """Piecewise-linear value at x, from rising points."""
    if not points[0] <= x <= points[-1]:
        raise ValueError(f"{x:.4g} lies outside {points[0]:.4g} to {points[-1]:.4g}")
    for (x0, y0), (x1, y1) in zip(zip(points, values), zip(points[1:], values[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError("points do not rise")


def table_lock(points, curve, target=F_TARGET):
    """vtune_i where a piecewise-linear tuning curve crosses target, nearest the middle of the range."""
    roots = []
    for (x0, f0), (x1, f1) in zip(zip(points, curve), zip(points[1:], curve[1:])):
        if f0 != f1 and min(f0, f1) <= target <= max(f0, f1):
            roots.append(x0 + (target - f0) * (x1 - x0) / (f1 - f0))
    if not roots:
        raise ValueError(f"the curve never reaches {target / 1e9:.3f} GHz")
    middle = (points[0] + points[-1]) / 2
    return min(roots, key=lambda x: abs(x - middle))


def lock_fit(points, frequencies, margin=SETTLED_SPAN / 2):
    """Lock voltage, slope and curvature from three settled points about the estimate."""
    lock = solve(quadratic(points, frequencies), F_TARGET)
    if not points[0] - margin <= lock["x"] <= points[-1] + margin:
        raise ValueError(f"settled curve reaches {F_TARGET / 1e9:.3f} GHz at {lock['x']:.3f} V, "
                         f"beyond {points[0]:.3f} to {points[-1]:.3f} V")
    return lock


def settled_frequencies(values, count):
    """Frequency of each held level of the staircase deck, from its timed crossings."""
    out = []
    for k in range(count):
        span = values.get(f"tb{k}", math.nan) - values.get(f"ta{k}", math.nan)
        if not span > 0:
            raise ngspice.Failure(f"staircase level {k}: no whole cycles timed")
        out.append(8 * vco.CYCLES / span)
    return out


def gain_levels(vtune_i, levels):
    """The three (vtune_i, vtune_p) levels of the proportional gain about a lock point."""
    return [(vtune_i, levels["vcm"] + k * GAIN_STEP) for k in (-1, 0, 1)]


def lock_gain(pairs, frequencies):
    """Proportional gain at the middle level, from a quadratic through three levels of vtune_p."""
    if len(pairs) != 3 or len(frequencies) != 3:
        raise ngspice.Failure("the gain about lock needs exactly three levels")
    if len({vi for vi, _ in pairs}) != 1:
        raise ngspice.Failure("the gain levels do not share one vtune_i")
    try:
        fit = quadratic([vp for _, vp in pairs], list(frequencies))
    except ValueError as error:
        raise ngspice.Failure(f"gain about lock: {error}")
    if not fit["b"] > 0:
        raise ngspice.Failure(f"frequency falls with vtune_p ({fit['b'] / 1e6:.4g} MHz/V)")
    return fit["b"]


# ----------------------------------------------------------------------------
# Held levels
# ----------------------------------------------------------------------------
def settled_levels(estimate, levels):
    """(vtune_i, vtune_p) pairs of the staircase: the lock fit about estimate, then the trim steps."""
    fit = [(estimate + k * SETTLED_SPAN, levels["vcm"]) for k in (-1, 0, 1)]
    return fit + trim_levels(levels)


def trim_levels(levels):
    """The trim's steps of vtune_p with vtune_i at its v_mid preset, as the logic takes them."""
    return [(levels["v_mid"], levels[key]) for key in ("vp_lo", "vcm", "vp_hi")]


def table_levels(levels):
    """Further steps of vtune_p near vcm for the model's proportional table.

    The trim's steps lie 0.4 V apart, and the proportional curve bends enough
    over that span (133 MHz/V below vcm and 191 above it at ff_n40C_1v89)
    that a table of those three points alone gives the model the wrong gain
    for the small excursions of lock.
    """
    return [(levels["v_mid"], levels["vcm"] + dv) for dv in PROP_TABLE]


def with_table(codes, pairs, frequencies):
    """The trim's codes with its proportional table widened by the steps of table_levels."""
    table = sorted(zip(codes["levels"] + [vp for _, vp in pairs], codes["curve"] + list(frequencies)))
    return codes | {"levels": [vp for vp, _ in table], "curve": [f for _, f in table]}


# ----------------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------------
def closest_band(frequencies, target=F_TARGET):
    """The band whose frequency lies nearest the target; the lower band wins a tie."""
    if not frequencies:
        raise ValueError("no band frequencies")
    for band, f in frequencies.items():
        if not math.isfinite(f) or f <= 0:
            raise ValueError(f"band {band} frequency {f} is not a frequency")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def falling(frequencies):
    """Fail unless the frequency falls as the band code rises, as the bank adds capacitance."""
    closest_band(frequencies)
    ordered = sorted(frequencies)
    for low, high in zip(ordered, ordered[1:]):
        if not frequencies[high] < frequencies[low]:
            raise ValueError(f"band {high} at {frequencies[high] / 1e9:.4f} GHz is not below "
                             f"band {low} at {frequencies[low] / 1e9:.4f} GHz")


def band_steps(frequencies, target=F_TARGET, bands=BANDS):
    """Band still to ramp before the band nearest the target is certain, as a list.

    The frequency falls as the code rises, so every band beyond the nearest
    band measured, on the side away from the target, lies farther from it.
    Only its neighbour towards the target can be nearer.
    """
    falling(frequencies)
    band = closest_band(frequencies, target)
    toward = band + 1 if frequencies[band] > target else band - 1
    return [toward] if 0 <= toward < bands and toward not in frequencies else []


def predicted_band(frequencies, target=F_TARGET, bands=BANDS, step=BAND_STEP):
    """Band where (target / f)^2, linear in the band code, reaches 1, rounded into the bank.

    With one band measured the slope is step. With more, it is the secant
    through the two bands nearest the target.
    """
    inverse = {band: (target / f) ** 2 for band, f in frequencies.items()}
    nearest = sorted(inverse, key=lambda band: (abs(inverse[band] - 1), band))
    band = nearest[0]
    slope = step
    if len(nearest) > 1:
        other = nearest[1]
        slope = (inverse[other] - inverse[band]) / (other - band)
    if not slope > 0:
        raise ValueError(f"1/f^2 does not rise with the band code ({slope:.4g} a code)")
    return min(bands - 1, max(0, round(band + (1 - inverse[band]) / slope)))


def walk(ramp, start=START_BAND, target=F_TARGET, bands=BANDS):
    """The band nearest the target, and the frequency of each band ramped on the way.

    ramp(band) ramps one band and returns its frequency at vdd/2. After the
    start, each ramp goes to the predicted band, or to the neighbour that
    band_steps still needs once the prediction has been ramped.
    """
    measured = {start: ramp(start)}
    while steps := band_steps(measured, target, bands):
        guess = predicted_band(measured, target, bands)
        band = steps[0] if guess in measured else guess
        measured[band] = ramp(band)
    return lock_band(measured, target, bands), measured


def lock_band(frequencies, target=F_TARGET, bands=BANDS):
    """The band nearest the target, which must be certain from the bands measured."""
    if missing := band_steps(frequencies, target, bands):
        raise ValueError(f"band {closest_band(frequencies, target)} is not certainly the nearest to "
                         f"{target / 1e9:.3f} GHz without band {missing[0]}")
    return closest_band(frequencies, target)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def mode_walk(corner, mode, tag):
    """Walk of one mode over TUNE_RAMP, read on TUNE_POINTS: (band, {band: Hz at vdd/2}, {band: curve})."""
    vmid = corner.vdd / 2
    curves = {}

    def ramp(band):
        table = vco.tuning(corner, mode, [band], TUNE_POINTS, tag=f"{tag}_lock", span=TUNE_RAMP)
        curves[band] = [table[(band, level)] for level in TUNE_POINTS]
        return interpolate(TUNE_POINTS, curves[band], vmid)

    return (*walk(ramp), curves)


def nearest_band(corner, mode, tag="model"):
    """Band nearest F_TARGET at vdd/2, by the model bench's walk, and a first lock estimate from its table.

    The loop bench walks with the model bench's ramps, the same decks, so
    the deck runner gives the second bench the first one's results. A ramp
    reads a few MHz low, because the varactor current moves the bias ladder
    taps of the proportional varactors while vtune_i ramps, so it only
    chooses the band and a first lock estimate.
    """
    band, _, curves = mode_walk(corner, mode, tag)
    try:
        estimate = table_lock(TUNE_POINTS, curves[band])
    except ValueError as error:
        raise ngspice.Failure(f"{mode} band {band}: {error}")
    return band, estimate


def lock_bands(corner, tag):
    """Band of each mode by the model bench's rule, the frequency at vdd/2 and the curve of every band ramped.

    Both benches walk (walk) and ramp with vco.tuning over
    TUNE_RAMP, read on TUNE_POINTS, so each band reads the same
    frequency in both. The walk starts where the calibration's search
    starts, so that search finds band 8 tabled. Returns ({mode: band},
    {mode: {band: Hz at vdd/2}}, {mode: {band: [Hz at each point]}}).
    """
    # the two modes walk side by side when the cores allow
    with ThreadPoolExecutor(max(1, min(len(MODES), vco.JOBS))) as pool:
        walks = {mode: pool.submit(mode_walk, corner, mode, tag) for mode in MODES}
        walks = {mode: run.result() for mode, run in walks.items()}
    return ({mode: walks[mode][0] for mode in MODES}, {mode: walks[mode][1] for mode in MODES},
            {mode: walks[mode][2] for mode in MODES})


def staircase(corner, mode, band, pairs, name):
    """Frequency of the oscillator with its divider load at each held (vtune_i, vtune_p) pair."""
    text = vco.oscillator_deck(corner, mode, band, [vi for vi, _ in pairs], [vp for _, vp in pairs], tag=name)
    expect = [f"{key}{k}" for k in range(len(pairs)) for key in ("ta", "tb")]
    _, values = ngspice.simulate(corner, name, text, minutes=20, expect=expect)
    return settled_frequencies(values, len(pairs))


def trim_from(mode, band, pairs, frequencies):
    """Kp and Ki from the settled trim steps, with the proportional fit about vcm."""
    order = [vp for _, vp in pairs]
    dn = count_difference(frequencies[0], frequencies[2])
    try:
        kp, ki = trim_codes(dn)
    except ValueError as error:
        raise ngspice.Failure(f"{mode} band {band}: {error}")
    fit = quadratic(order, frequencies)
    return {"levels": order, "curve": list(frequencies), "dn": dn, "kp": kp, "ki": ki, "kvp": fit["b"],
            "qvp": fit["c"]}


def settled_point(corner, mode, band, estimate, levels, more=()):
    """Lock point and trim of the lock band from held tuning levels, and the frequency at any further levels.

    The model and loop benches hold the same staircase in a band (the lock
    fit about the table's estimate, the trim's steps, the table's steps and,
    in dual-tank mode, the gain about lock), so the deck runner runs it once
    for both.
    """
    pairs, extra = settled_levels(estimate, levels), table_levels(levels)
    frequencies = staircase(corner, mode, band, pairs + extra + list(more), f"settled_{mode}_b{band}")
    points, curve = [vi for vi, _ in pairs[:3]], frequencies[:3]
    try:
        lock = lock_fit(points, curve)
    except ValueError as error:
        raise ngspice.Failure(f"{mode} band {band}: {error}")
    if not 0.4 <= lock["x"] <= 1.4:
        raise ngspice.Failure(f"{mode}: band {band} reaches {F_TARGET / 1e9:.3f} GHz at vtune_i "
                              f"{lock['x']:.3f} V, outside 0.4 to 1.4 V")
    point = {"band": band, "points": points, "curve": curve, "vtune_i": lock["x"], "kvi": lock["slope"],
             "qvi": lock["curvature"], "estimate": estimate}
    table = len(pairs) + len(extra)
    codes = with_table(trim_from(mode, band, pairs[3:], frequencies[3:6]), extra, frequencies[6:table])
    return point, codes | {"more": frequencies[table:]}

