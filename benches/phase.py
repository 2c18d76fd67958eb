# ----------------------------------------------------------------------------
# phase.py             Detector phase error from ngspice edge pairs
# ----------------------------------------------------------------------------
"""Phase error of each reference cycle, taken as a difference inside ngspice.

A trig/targ measure returns t_fb - t_ref in double precision, so its
resolution does not depend on how late in the run the edges fall. Printed
edge times carry seven significant digits, which is 1 ps after 1 us.
"""
import math


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------
def measures(prefix, reference, feedback, threshold, first_window, period, count, vectors=()):
    """ngspice control lines: one trig/targ difference a reference cycle.

    first_window is an ngspice expression for the start of the first window,
    half a period before the first reference edge. Each window finds the next
    reference edge and the next feedback edge, so the feedback edge is paired
    whether it is early or late by up to half a period. Each vector in
    vectors is also sampled a quarter period before the reference edge, where
    the pumps are quiet. ngspice substitutes $&name with six significant
    digits, which is fine for a window but never for an edge time.
    """
    lines = [f"let {prefix}_window = {first_window}"]
    for k in range(count):
        if k:
            lines.append(f"let {prefix}_window = {prefix}_window + {period:.9e}")
        window = f"$&{prefix}_window"
        lines.append(f"meas tran {prefix}{k} trig v({reference}) val={threshold:.4f} rise=1 td={window} "
                     f"targ v({feedback}) val={threshold:.4f} rise=1 td={window}")
        lines.append(f"meas tran {prefix}_t{k} when v({reference})={threshold:.4f} rise=1 td={window}")
        for name, vector in vectors:
            lines.append(f"let {prefix}_quiet = {prefix}_window + {period / 4:.9e}")
            lines.append(f"meas tran {prefix}_{name}{k} find {vector} at=$&{prefix}_quiet")
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def errors(values, prefix, count, period):
    """The measured t_fb - t_ref of each cycle, in seconds.

    A feedback edge outside half a period of its reference edge means that an
    edge was lost or added, so the run is not locked and this raises.
    """
    out = []
    for k in range(count):
        key = f"{prefix}{k}".lower()
        if key not in values:
            raise ValueError(f"no phase error printed for cycle {k}")
        error = values[key]
        if not math.isfinite(error):
            raise ValueError(f"phase error of cycle {k} is not a number")
        if abs(error) >= period / 2:
            raise ValueError(f"cycle {k}: no feedback edge within half a period of the reference edge")
        out.append(error)
    return out


def lock_figures(errors, window=40):
    """Figures of the last window of cycles, in ps.

    phase_error_ps is the largest magnitude, phase_drift_ps the change of the
    mean between the two halves, and phase_offset_ps the magnitude of the mean.
    """
    if len(errors) < window:
        raise ValueError(f"{len(errors)} cycles measured, {window} needed")
    last = errors[-window:]
    half = window // 2
    first_mean = sum(last[:half]) / half
    second_mean = sum(last[half:]) / (window - half)
    mean = sum(last) / window
    return {
        "phase_error_ps": max(abs(error) for error in last) * 1e12,
        "phase_drift_ps": abs(second_mean - first_mean) * 1e12,
        "phase_offset_ps": abs(mean) * 1e12,
        "phase_mean_ps": mean * 1e12,
    }


def rising_edges(samples, threshold, start, stop):
    """Rising crossings of threshold between start and stop, from (time, value) samples."""
    if len(samples) < 2:
        raise ValueError("no waveform to count edges in")
    times = [time for time, _ in samples]
    if any(not math.isfinite(x) for pair in samples for x in pair):
        raise ValueError("a waveform sample is not a number")
    if times[0] > start or times[-1] < stop:
        raise ValueError(f"waveform covers {times[0]:.4e} to {times[-1]:.4e} s, not {start:.4e} to {stop:.4e} s")
    count = 0
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < threshold <= v1:
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if start <= crossing < stop:
                count += 1
    return count


def step_figures(errors, offset):
    """Correction of a phase step over the run, in percent of the step.

    The step is the first error less the settled offset. The share removed is
    positive when the error has moved back towards the offset.
    """
    if len(errors) < 2:
        raise ValueError("a step response needs two cycles at least")
    step = errors[0] - offset
    if step == 0:
        raise ValueError("the run starts with no phase step")
    return {
        "step_ps": step * 1e12,
        "step_correction_pct": 100 * (errors[0] - errors[-1]) / step,
    }
