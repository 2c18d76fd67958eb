# ----------------------------------------------------------------------------
# phase.py             Detector phase error of a settling loop
# ----------------------------------------------------------------------------
"""Phase error and drift from edge times at the detector inputs.

The loop bench measures the reference and feedback rising edges with ngspice
meas; these functions turn them into the figures of the lock rows.
"""
import math


def pair_edges(reference, feedback, period):
    """The feedback edge nearest each reference edge, as t_fb - t_ref.

    A reference edge with no feedback edge within half a period is a lost
    edge, so the run has not locked; it raises rather than guessing.
    """
    if not reference or not feedback:
        raise ValueError("no edges to pair")
    if any(not math.isfinite(time) for time in (*reference, *feedback)):
        raise ValueError("an edge time is not a number")
    errors = []
    for time in reference:
        nearest = min(feedback, key=lambda edge: abs(edge - time))
        if abs(nearest - time) > period / 2:
            raise ValueError(f"no feedback edge within half a period of the reference edge at {time:.4e} s")
        errors.append(nearest - time)
    return errors


def lock_figures(errors, window=40):
    """phase_error_ps over the last window of cycles and phase_drift_ps between its two halves."""
    if len(errors) < window:
        raise ValueError(f"{len(errors)} cycles measured, {window} needed")
    last = errors[-window:]
    half = window // 2
    first_mean = sum(last[:half]) / half
    second_mean = sum(last[half:]) / (window - half)
    return {
        "phase_error_ps": max(abs(error) for error in last) * 1e12,
        "phase_drift_ps": abs(second_mean - first_mean) * 1e12,
        "phase_mean_ps": second_mean * 1e12,
    }
