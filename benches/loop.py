#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py              Closed loop on transistors, settling from a step
# ----------------------------------------------------------------------------
"""Command bench "loop": the whole PLL as transistors, locking from a phase step.

The band whose frequency at v_mid is nearest 4.000 GHz and its vtune_i lock
voltage come from a tuning run of the oscillator with its divider load, in
this command and at this corner. The loop then starts with Kp 32 and Ki 16,
vtune_i at the lock voltage and vtune_p at vcm, and the reference edge 1 ns
after the first feedback edge. A short first run finds that feedback edge;
the main run repeats it and goes on to 2.3 us with a 5 ps maximum step.
"""
import concurrent.futures
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import phase  # noqa: E402
import vco  # noqa: E402

F_TARGET = 4.000e9
F_REF = 125e6
PERIOD = 1 / F_REF
T_STOP = 2.3e-6
T_STEP = 5e-12
T_RELEASE = 20e-9
PHASE_STEP = 1e-9
WINDOW = 40
KP, KI = 32, 16


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def kick(instance, corner):
    """Unbalance the gate tank about its bias so that the oscillator starts within a few cycles."""
    bias = 1.2 * corner.vdd / 1.8
    return [f".ic v({instance}.g1)={bias + 0.15:.3f} v({instance}.g2)={bias - 0.15:.3f}"]


def codes_for(band, mode):
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes["mode"] = 1 if mode == "fallback" else 0
    codes |= {f"kp{bit}": (KP >> bit) & 1 for bit in range(6)}
    codes |= {f"ki{bit}": (KI >> bit) & 1 for bit in range(5)}
    codes |= {"preset_p0": 0, "preset_p1": 0, "preset_i0": 0, "preset_i1": 0, "en": 1}
    return codes


def loop_deck(corner, band, mode, vtune_i, t_ref, t_stop, measures):
    vdd = corner.vdd
    vcm = vdd / 2
    ref_delay = f"{t_ref:.6e}" if t_ref is not None else f"{2 * t_stop:.6e}"
    lines = [
        "* supplies; the bench drivers have their own so that power is the IP's",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbench vdd_bench 0 {vdd}",
        "",
        "* reference and divider reset through kit buffers",
        f"Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "Rref ref_source ref_drive 50",
        "Xref_buffer ref_drive vss vss vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_2",
        f"Vreset reset_source 0 PWL(0 {vdd} {T_RELEASE:.6e} {vdd} {T_RELEASE + 50e-12:.6e} 0)",
        "Rreset reset_source reset_drive 50",
        "Xreset_buffer reset_drive vss vss vdd_bench vdd_bench rst_div sky130_fd_sc_hd__buf_2",
        "",
        "* static codes",
        *vco.ties(codes_for(band, mode)),
        "",
        "Xpll ref en rst_div band0 band1 band2 band3 mode kp0 kp1 kp2 kp3 kp4 kp5 ki0 ki1 ki2 ki3 ki4",
        "+ preset_p0 preset_p1 preset_i0 preset_i1 clk_i clk_ib clk_q clk_qb fbi fbq late early vdd vss pll_top",
        "",
        "* start from the lock voltage; the oscillator is kicked off its balance point",
        f".ic v(xpll.vtune_i)={vtune_i:.5f} v(xpll.vtune_p)={vcm:.5f}",
        *kick("xpll.xvco", corner),
        *vco.nodesets(corner, band, bank="xpll.xvco.xbank"),
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save v(ref) v(fbi) v(xpll.vtune_i) v(xpll.vtune_p) i(vdd)",
        f"tran {T_STEP:.3e} {t_stop:.6e} 0 {T_STEP:.3e}",
        *measures,
        ".endc",
    ]
    return ngspice.deck(corner, f"PLL closed loop, {mode} band {band}", "\n".join(lines), includes=["cells/vco.sp", "cells/pll_top.sp"])


def edge_measures(corner, t_ref, t_stop):
    """One meas a cycle for the reference and the feedback at the detector inputs."""
    half = corner.vdd / 2
    lines, cycles = [], 0
    while t_ref + cycles * PERIOD + PERIOD / 2 < t_stop:
        nominal = t_ref + cycles * PERIOD
        lines.append(f"meas tran tref{cycles} when v(ref)={half} rise=1 from={nominal - 0.1e-9:.6e} to={nominal + 1.5e-9:.6e}")
        lines.append(f"meas tran tfb{cycles} when v(fbi)={half} rise=1 from={nominal - 3.5e-9:.6e} to={nominal + 4.4e-9:.6e}")
        lines.append(f"meas tran vi{cycles} find v(xpll.vtune_i) at={nominal:.6e}")
        cycles += 1
    start = t_ref + (cycles - WINDOW) * PERIOD
    lines.append(f"meas tran supply_current avg i(vdd) from={start:.6e} to={t_ref + cycles * PERIOD - PERIOD / 2:.6e}")
    return lines, cycles


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def lock_point(corner, mode):
    """Band nearest the target at v_mid, and the vtune_i that gives the target in it."""
    v_mid = 0.5 * corner.vdd
    at_mid = vco.tuning(corner, mode, range(16), [v_mid], tag=f"loop_{mode}_bands")
    band = min(range(16), key=lambda b: abs(at_mid[(b, v_mid)] - F_TARGET))
    points = [0.4 + 0.2 * k for k in range(6)]
    curve = vco.tuning(corner, mode, [band], points, tag=f"loop_{mode}_curve")
    frequencies = [curve[(band, v)] for v in points]
    for (v0, f0), (v1, f1) in zip(zip(points, frequencies), zip(points[1:], frequencies[1:])):
        if min(f0, f1) <= F_TARGET <= max(f0, f1) and f1 != f0:
            return band, v0 + (F_TARGET - f0) * (v1 - v0) / (f1 - f0), at_mid[(band, v_mid)]
    raise ngspice.Failure(f"{mode}: band {band} does not reach {F_TARGET / 1e9:.3f} GHz over vtune_i 0.4 to 1.4 V")


def run_mode(corner, mode):
    band, vtune_i, f_mid = lock_point(corner, mode)

    # first feedback edge after the divider reset, with the reference held low
    probe = [f"meas tran tfirst when v(fbi)={corner.vdd / 2} rise=1 from={T_RELEASE:.6e}"]
    _, first = ngspice.simulate(corner, f"loop_{mode}_start", loop_deck(corner, band, mode, vtune_i, None, T_RELEASE + 6e-9, probe),
                                expect=["tfirst"])
    t_ref = first["tfirst"] + PHASE_STEP

    measures, cycles = edge_measures(corner, t_ref, T_STOP)
    output, values = ngspice.simulate(corner, f"loop_{mode}", loop_deck(corner, band, mode, vtune_i, t_ref, T_STOP, measures),
                                      minutes=120, expect=["supply_current"])
    reference = [values[f"tref{k}"] for k in range(cycles)]
    feedback = [values[f"tfb{k}"] for k in range(cycles)]
    errors = phase.pair_edges(reference, feedback, PERIOD)
    figures = phase.lock_figures(errors, WINDOW)

    with open(corner.folder / f"loop_{mode}.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["cycle", "t_ref_s", "error_ps", "vtune_i_v"])
        for k in range(cycles):
            writer.writerow([k, f"{reference[k]:.6e}", f"{errors[k] * 1e12:.3f}", f"{values[f'vi{k}']:.5f}"])

    return {
        "band": band,
        "vtune_i_start_v": vtune_i,
        "f_mid_ghz": f_mid / 1e9,
        "phase_step_ps": errors[0] * 1e12,
        "power_mw": -values["supply_current"] * corner.vdd * 1e3,
        "cpu_s": values["ngspice_cpu_s"] + first["ngspice_cpu_s"],
        **figures,
    }


def bench(corner):
    modes = ["dual", "fallback"] if corner.process == "tt" else ["dual"]
    with concurrent.futures.ThreadPoolExecutor(len(modes)) as pool:
        results = dict(zip(modes, pool.map(lambda mode: run_mode(corner, mode), modes)))

    figures = {f"{mode}_{key}": value for mode, result in results.items() for key, value in result.items()}
    figures["phase_error_ps"] = max(result["phase_error_ps"] for result in results.values())
    figures["phase_drift_ps"] = max(result["phase_drift_ps"] for result in results.values())
    figures["power_mw"] = results["dual"]["power_mw"]
    figures["cpu_s"] = sum(result["cpu_s"] for result in results.values())
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(bench)
