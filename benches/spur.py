#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spur.py              Reference spur from the detector and pumps
# ----------------------------------------------------------------------------
"""Command bench "spur" of signoff/pll.toml.

The ripple comes from the transistor detector, pumps and filter rather than
from the loop model's spur scenario, because the transistor run holds the
switches' charge and the detector's own pulses, which the model's static
pump tables leave out. The model bench's ref_spur row uses the same
functions at ss_105C_1v71.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop  # noqa: E402
import ngspice  # noqa: E402

GAIN_STEP = 0.1                       # V of vtune_p either side of vcm, gain about lock

# staircase levels of each step, in staircase_levels order
TRIM, GAIN, FIT = (0, 6), (1, 3, 5), (2, 3, 4)


# ----------------------------------------------------------------------------
# Pure steps
# ----------------------------------------------------------------------------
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
        fit = loop.quadratic([vp for _, vp in pairs], list(frequencies))
    except ValueError as error:
        raise ngspice.Failure(f"gain about lock: {error}")
    if not fit["b"] > 0:
        raise ngspice.Failure(f"frequency falls with vtune_p ({fit['b'] / 1e6:.4g} MHz/V)")
    return fit["b"]


def staircase_levels(estimate, levels):
    """Levels of the bench's one staircase, ordered so that vtune_p never steps by more than 0.3 V.

    The trim's two steps come first and last, and the lock fit sits between
    the gain steps, whose middle level it shares.
    """
    vcm, v_mid = levels["vcm"], levels["v_mid"]
    low, middle, high = gain_levels(estimate, levels)
    return [(v_mid, levels["vp_lo"]), low, (estimate - loop.SETTLED_SPAN, vcm), middle,
            (estimate + loop.SETTLED_SPAN, vcm), high, (v_mid, levels["vp_hi"])]


def oscillator_gain(estimate, levels, frequencies):
    """Lock point, gain about it and the trimmed codes from the staircase's frequencies."""
    pairs = staircase_levels(estimate, levels)
    if len(frequencies) != len(pairs) or any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise ngspice.Failure(f"staircase gave {len(frequencies)} frequencies for {len(pairs)} levels, "
                              "or one that is not a frequency")
    dn = loop.count_difference(*[frequencies[k] for k in TRIM])
    try:
        lock = loop.lock_fit([pairs[k][0] for k in FIT], [frequencies[k] for k in FIT])
        kp, ki = loop.trim_codes(dn)
    except ValueError as error:
        raise ngspice.Failure(str(error))
    kvp = lock_gain([pairs[k] for k in GAIN], [frequencies[k] for k in GAIN])
    return {"vtune_i": lock["x"], "kvi": lock["slope"], "kvp": kvp, "kp": kp, "ki": ki, "dn": dn}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def reference_spur(corner, kvp, kp, ki, vtune_i, levels):
    """Spur through the transistor detector, pumps and filter at the lock point, vtune_p at vcm."""
    return blocks.ref_spur(corner, kvp, kp, ki, vtune_i, levels["vcm"])


def bench(corner):
    cpu = loop.children_cpu()
    levels = blocks.presets(corner)
    band, estimate = loop.nearest_band(corner, "dual", tag="spur")
    pairs = staircase_levels(estimate, levels)
    frequencies = loop.staircase(corner, "dual", band, pairs, f"spur_dual_b{band}")
    gain = oscillator_gain(estimate, levels, frequencies)
    spur = reference_spur(corner, gain["kvp"], gain["kp"], gain["ki"], gain["vtune_i"], levels)
    ngspice.report({
        "ref_spur_dbc": spur["spur_dbc"],
        "band": band,
        "kp": gain["kp"],
        "ki": gain["ki"],
        "trim_dn": gain["dn"],
        "kvp_mhz_v": gain["kvp"] / 1e6,
        "kvi_mhz_v": gain["kvi"] / 1e6,
        "vtune_i_lock_v": gain["vtune_i"],
        "lock_estimate_gap_mv": (gain["vtune_i"] - estimate) * 1e3,
        "ripple_p_mv": spur["ripple_p_v"] * 1e3,
        "ripple_i_mv": spur["ripple_i_v"] * 1e3,
        "spur_offset_ps": spur["offset_s"] * 1e12,
        "vtune_i_drift_uv_cycle": spur["vtune_i_drift_v_per_s"] * blocks.PERIOD * 1e6,
        "cpu_s": loop.children_cpu() - cpu,
    })


if __name__ == "__main__":
    ngspice.main(bench)
