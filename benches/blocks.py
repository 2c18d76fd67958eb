# ----------------------------------------------------------------------------
# blocks.py            Detector, pump, filter and bias measurements
# ----------------------------------------------------------------------------
import concurrent.futures
import math
import os

from ngspice import Failure, deck, main, report, simulate

BOLTZMANN = 1.380649e-23
F_REF = 125e6
PERIOD = 1 / F_REF
EDGE = 50e-12
PUMP_V = [round(0.3 + 0.1 * k, 2) for k in range(13)]
PROP_RANGE = (0.5, 1.3)
INT_RANGE = (0.3, 1.5)
PROP_BITS, INT_BITS = 6, 5
PROP_CODES = list(range(8, 64))
INT_CODES = list(range(1, 32))
PROP_CHECK_CODES = (8, 32, 63)
INT_CHECK_CODES = (1, 16, 31)
KP, KI = 32, 16
DETECTOR_PHASES = (-20e-12, 20e-12)
WINDOW_STEPS = tuple(1e-12 * p for p in range(45, 166, 15))
WARMUP_CYCLES = 2
SETTLE_BAND = 1e-3
START_BAND = 0.01


def workers():
    """Pool width: the run's cores, but never more than two ngspice processes."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    return max(1, min(2, cores))


# ----------------------------------------------------------------------------
# Pure calculations
# ----------------------------------------------------------------------------
def code_current(bits, code, index):
    """Current of a whole code at one voltage point, built from the per-bit table."""
    if code < 0 or code >= 1 << len(bits):
        raise Failure(f"code {code} is outside {len(bits)} bits")
    return sum(bits[bit][index] for bit in range(len(bits)) if (code >> bit) & 1)


def worst_mismatch(voltages, up_bits, dn_bits, low, high, codes):
    """Worst |up - dn| over their mean, in percent, over codes and voltages within low..high."""
    points = [k for k, v in enumerate(voltages) if low - 1e-9 <= v <= high + 1e-9]
    if not points or not codes:
        raise Failure("no voltage point or code to judge the mismatch on")
    if len(up_bits) != len(dn_bits) or any(len(row) != len(voltages) for row in up_bits + dn_bits):
        raise Failure("pump tables do not match the voltage list")
    worst = 0.0
    for code in codes:
        for k in points:
            up, dn = code_current(up_bits, code, k), code_current(dn_bits, code, k)
            if up <= 0 or dn <= 0:
                raise Failure(f"code {code} at {voltages[k]} V has no current (up {up:.3g} A, down {dn:.3g} A)")
            worst = max(worst, 200 * abs(up - dn) / (up + dn))
    return worst


def zero_crossing(phases, charges):
    """Phase at which a least-squares line through the charges per cycle crosses zero."""
    if len(phases) != len(charges) or len(phases) < 2:
        raise Failure("the charge needs at least two phases")
    if any(not math.isfinite(q) for q in charges):
        raise Failure("a charge per cycle is not a number")
    n = len(phases)
    mean_x, mean_y = sum(phases) / n, sum(charges) / n
    sxx = sum((x - mean_x) ** 2 for x in phases)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(phases, charges)) / sxx
    if slope <= 0:
        raise Failure(f"charge does not rise with feedback delay (slope {slope:.3g} A)")
    return mean_x - mean_y / slope, slope


def phases_beside(offset, phases):
    """Phases about an offset that lies beyond the measured ones, or None when it lies between them.

    The charge per cycle bends at zero phase, where the later input's pump
    changes sides, so a line through phases either side of zero puts a large
    offset too near zero (about 2/3 of it for a pump at twice the other's
    current). A second run about the first estimate sees one side only.
    """
    if not math.isfinite(offset):
        raise Failure(f"offset {offset} is not a number")
    if min(phases) <= offset <= max(phases):
        return None
    return tuple(offset + phase for phase in phases)


def spur_dbc(kvp_hz_per_v, ripple_v, f_ref=F_REF):
    """Reference spur at the 2 GHz output from the vtune_p ripple's fundamental.

    Narrowband FM gives sidebands of beta/2 at the 4 GHz oscillator, and the
    divide-by-two to 2 GHz halves beta, so the spur is 6 dB lower there.
    """
    if not (math.isfinite(kvp_hz_per_v) and kvp_hz_per_v > 0 and f_ref > 0):
        raise Failure(f"oscillator gain {kvp_hz_per_v} Hz/V and reference frequency {f_ref} Hz must be positive")
    if ripple_v <= 0 or not math.isfinite(ripple_v):
        raise Failure(f"ripple {ripple_v} V cannot give a spur")
    beta = kvp_hz_per_v * ripple_v / f_ref
    return 20 * math.log10(beta / 2) - 20 * math.log10(2)


def fundamental(times, values, frequency):
    """Amplitude of one Fourier component over whole periods of a sampled waveform."""
    if len(times) != len(values) or len(times) < 3:
        raise Failure("waveform too short for a Fourier component")
    span = times[-1] - times[0]
    cycles = span * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise Failure(f"waveform spans {cycles:.4f} periods, not a whole number")
    omega = 2 * math.pi * frequency
    c = s = 0.0
    for k in range(1, len(times)):
        dt = times[k] - times[k - 1]
        if dt <= 0:
            raise Failure("waveform times do not increase")
        for t, weight in ((times[k - 1], values[k - 1]), (times[k], values[k])):
            c += 0.5 * dt * weight * math.cos(omega * t)
            s += 0.5 * dt * weight * math.sin(omega * t)
    return 2 * math.hypot(c, s) / span


def settling_time(times, values, start, final, band=SETTLE_BAND):
    """Time from start until the waveform stays within band of final."""
    last_out = None
    for t, v in zip(times, values):
        if t >= start and abs(v - final) > band:
            last_out = t
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        raise Failure(f"waveform never settles within {band * 1e3:g} mV of {final:.4f} V")
    return last_out - start


def flicker_corner(frequencies, psd):
    """Plateau level of a noise spectrum and the frequency below it where the PSD is twice that level.

    The plateau is the point where the spectrum is flattest on a log scale, so
    a roll-off of the pump's own poles above it does not lower the white level.
    """
    if len(frequencies) != len(psd) or len(psd) < 3:
        raise Failure("noise spectrum too short")
    if any(not math.isfinite(p) or p <= 0 for p in psd):
        raise Failure("noise spectrum holds a negative, zero or non-finite value")
    order = sorted(range(len(frequencies)), key=lambda k: frequencies[k])
    f = [frequencies[k] for k in order]
    p = [psd[k] for k in order]
    slopes = [math.log(p[k + 1] / p[k]) / math.log(f[k + 1] / f[k]) for k in range(len(f) - 1)]
    flattest = min(range(1, len(f) - 1), key=lambda k: abs(slopes[k - 1]) + abs(slopes[k]))
    white = p[flattest]
    if p[0] <= 2 * white:
        return white, f[0]
    for k in range(flattest):
        if p[k] > 2 * white >= p[k + 1]:
            x = math.log(p[k] / (2 * white)) / math.log(p[k] / p[k + 1])
            return white, f[k] * (f[k + 1] / f[k]) ** x
    raise Failure("flicker corner not found below the plateau")


def thermal_psd(gds, temp_c):
    """Drain current noise 4kT*gds of a device whose model gives no usable thermal noise."""
    if gds <= 0:
        raise Failure(f"gds {gds} S cannot give a thermal noise")
    return 4 * BOLTZMANN * (temp_c + 273.15) * gds


def window_threshold(phases, flags):
    """Midpoint between the last clear and the first set flag of a monotonic phase walk."""
    if len(phases) != len(flags) or not phases:
        raise Failure("window walk is empty")
    if flags[0] or not flags[-1]:
        raise Failure("window walk does not start clear and end set")
    first = flags.index(True)
    if not all(flags[first:]):
        raise Failure("window flag is not monotonic over the walk")
    return (phases[first - 1] + phases[first]) / 2


def reset_width(up_windows, down_windows):
    """Reset pulse: the shorter of the two pump windows in each cycle, averaged.

    The later input's pump runs only for the reset pulse, while the earlier
    one runs for the phase error as well.
    """
    if not up_windows or len(up_windows) != len(down_windows):
        raise Failure("pump windows missing or unpaired")
    widths = [min(up, dn) for up, dn in zip(up_windows, down_windows)]
    if any(not 0 < width < 2e-9 for width in widths):
        raise Failure(f"pump windows {widths} are not reset pulses")
    return sum(widths) / len(widths)


def read_table(path):
    """Columns of a wrdata file written with a single scale."""
    if not path.is_file():
        raise Failure(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError as error:
                raise Failure(f"{path.name}: unreadable line {line!r}") from error
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise Failure(f"{path.name} is empty or ragged")
    return [list(column) for column in zip(*rows)]


# ----------------------------------------------------------------------------
# Shared bench parts
# ----------------------------------------------------------------------------
def supplies(corner, en="vdd_bench"):
    """Supply, the bias cell enabled through a kit buffer, and loop-like loads on its outputs."""
    vdd = corner.vdd
    return f"""
* supplies; bench drivers have their own
Vdd       vdd       0 {vdd}
Vbench    vdd_bench 0 {vdd}

* bias, enabled through a kit buffer
Xen_buf   {en} 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2
Xbias     en iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd 0  bias

* CML tails and the tank centre tap
Xtails    vdd nb_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
Xtank     itank itank 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
Xvg_load  0 vg_osc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* wire estimates
Cw_iref   iref_cp 0 5f
Cw_vcm    vcm     0 5f
"""


def code_lines(prefix, bits, code, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(bits))


def pumps(corner, kp, ki, prop_out="vtune_p", int_out="vtune_i"):
    return f"""
* pumps
Xprop     up upb dn dnb kp0 kp1 kp2 kp3 kp4 kp5 iref_cp {prop_out} vdd 0  cp_prop
Xint      up upb dn dnb ki0 ki1 ki2 ki3 ki4 iref_cp {int_out} vdd 0  cp_int
{code_lines("kp", PROP_BITS, kp, corner.vdd)}
{code_lines("ki", INT_BITS, ki, corner.vdd)}
"""


def clocks(corner, fb_edges, ref_period=PERIOD, cycles=None):
    """Reference and feedback from pulse and PWL sources through 50 ohm and kit buffers."""
    vdd = corner.vdd
    points = []
    for rise in fb_edges:
        fall = rise + ref_period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in [(0.0, 0.0)] + points)
    return f"""
* reference and feedback through kit buffers
Vref      ref_src 0 pulse(0 {vdd} {ref_period:.6e} {EDGE:.3e} {EDGE:.3e} {ref_period / 2 - EDGE:.6e} {ref_period:.6e})
Rref      ref_src ref_drv 50
Xref_buf  ref_drv 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_2
Vfb       fb_src 0 pwl({pwl})
Rfb       fb_src fb_drv 50
Xfb_buf   fb_drv 0 0 vdd_bench vdd_bench fb sky130_fd_sc_hd__clkbuf_2

* detector, loaded by the lock logic's inputs
Xpfd      ref fb up upb dn dnb late early vdd 0  pfd
Xlate_ld  late  0 0 vdd_bench vdd_bench late_ld  sky130_fd_sc_hd__inv_1
Xearly_ld early 0 0 vdd_bench vdd_bench early_ld sky130_fd_sc_hd__inv_1
Cw_ref    ref   0 3f
Cw_fb     fb    0 5f
Cw_up     up    0 4f
Cw_upb    upb   0 4f
Cw_dn     dn    0 4f
Cw_dnb    dnb   0 4f
Cw_late   late  0 2f
Cw_early  early 0 2f
"""


def run(corner, name, body, expect=(), minutes=10):
    _, values = simulate(corner, name, deck(corner, f"{name} block bench", body), minutes=minutes, expect=expect)
    return values


def parallel(jobs):
    """Run (function, args) pairs at most two at a time and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Pump tables
# ----------------------------------------------------------------------------
def _pump_table_deck(corner, kind, code_checks=True):
    vdd = corner.vdd
    bits, prefix, cell = (PROP_BITS, "kp", "cp_prop") if kind == "prop" else (INT_BITS, "ki", "cp_int")
    checks = (PROP_CHECK_CODES if kind == "prop" else INT_CHECK_CODES) if code_checks else ()
    codes = [("b%d" % bit, 1 << bit) for bit in range(bits)] + [("c%d" % code, code) for code in checks]
    ports = " ".join(f"{prefix}{bit}" for bit in range(bits))
    control = ["set num_threads=1", "set wr_singlescale"]
    for label, code in codes:
        for bit in range(bits):
            control.append(f"alter V{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        for direction, levels in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
            control += [f"alter V{node} dc = {level}" for node, level in zip(("up", "upb", "dn", "dnb"), levels)]
            control += [f"dc Vout {PUMP_V[0]} {PUMP_V[-1]} 0.1", f"wrdata pump_table_{kind}_{direction}_{label}.txt i(Vout)"]
    body = supplies(corner) + f"""
* pump under test, switches and code held static
Xpump     up upb dn dnb {ports} iref_cp out vdd 0  {cell}
{code_lines(prefix, bits, 0, vdd)}
Vup       up  0 0
Vupb      upb 0 {vdd}
Vdn       dn  0 0
Vdnb      dnb 0 {vdd}
Vout      out 0 {vdd / 2}
.control
{chr(10).join(control)}
echo "done = 1"
.endc
"""
    return body, codes


def _pump_tables_run(corner, kind, code_checks=True):
    body, codes = _pump_table_deck(corner, kind, code_checks)
    values = run(corner, f"pump_table_{kind}", body, expect=["done"])
    table = {}
    for label, _ in codes:
        for direction in ("up", "dn"):
            v, current = read_table(corner.folder / f"pump_table_{kind}_{direction}_{label}.txt")[:2]
            if len(v) != len(PUMP_V) or any(abs(a - b) > 1e-6 for a, b in zip(v, PUMP_V)):
                raise Failure(f"{kind} {direction} {label}: sweep points differ from the table voltages")
            table[(direction, label)] = [c if direction == "up" else -c for c in current]
    return table, values["ngspice_cpu_s"]


def pump_tables(corner, code_checks=True):
    """Per-bit up and down currents of both pumps over 0.3 to 1.5 V, with mismatch figures.

    The check codes, whole codes whose currents are compared with the sum of
    their bits, can be left out where the same corner's tables are checked
    by another bench.
    """
    (prop, cpu_prop), (integral, cpu_int) = parallel([(_pump_tables_run, (corner, "prop", code_checks)),
                                                      (_pump_tables_run, (corner, "int", code_checks))])
    result = {"v": list(PUMP_V)}
    for kind, table, bits in (("prop", prop, PROP_BITS), ("int", integral, INT_BITS)):
        for direction in ("up", "dn"):
            result[f"{kind}_{direction}"] = [table[(direction, f"b{bit}")] for bit in range(bits)]
    result["prop_mismatch_pct"] = worst_mismatch(PUMP_V, result["prop_up"], result["prop_dn"], *PROP_RANGE, PROP_CODES)
    result["int_mismatch_pct"] = worst_mismatch(PUMP_V, result["int_up"], result["int_dn"], *INT_RANGE, INT_CODES)
    result["prop_mismatch_kp32_pct"] = worst_mismatch(PUMP_V, result["prop_up"], result["prop_dn"], *PROP_RANGE, [KP])
    result["int_mismatch_ki16_pct"] = worst_mismatch(PUMP_V, result["int_up"], result["int_dn"], *INT_RANGE, [KI])

    # whole codes against the sum of their bits, over each pump's own range
    result["cpu_s"] = cpu_prop + cpu_int
    if not code_checks:
        return result
    worst = {}
    for kind, table, checks, bits, (low, high) in (("prop", prop, PROP_CHECK_CODES, PROP_BITS, PROP_RANGE),
                                                   ("int", integral, INT_CHECK_CODES, INT_BITS, INT_RANGE)):
        error = 0.0
        for code in checks:
            for direction in ("up", "dn"):
                whole = table[(direction, f"c{code}")]
                per_bit = [table[(direction, f"b{bit}")] for bit in range(bits)]
                for k, v in enumerate(PUMP_V):
                    if low - 1e-9 <= v <= high + 1e-9:
                        error = max(error, 100 * abs(whole[k] - code_current(per_bit, code, k)) / abs(whole[k]))
        worst[kind] = error
    result["prop_code_sum_error_pct"] = worst["prop"]
    result["int_code_sum_error_pct"] = worst["int"]
    return result


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
def _edges(phases, warmup=WARMUP_CYCLES, period=PERIOD):
    """Feedback rising edges: warm-up cycles at zero phase, then one cycle per phase."""
    sequence = [0.0] * warmup + list(phases)
    return [period * (n + 1) + phase for n, phase in enumerate(sequence)], len(sequence)


def _phase_measure(name, half, edge):
    """ngspice measure of the feedback edge minus the reference edge at the detector inputs."""
    td = f"td={edge - 0.5e-9:.6e}"
    return f"meas tran {name} trig v(ref) val={half:.4f} rise=1 {td} targ v(fb) val={half:.4f} rise=1 {td}"


def _charge_deck(corner, kp, ki, phases, hold_p, hold_i):
    edges, cycles = _edges(phases)
    half = corner.vdd / 2
    stop = PERIOD * (cycles + 1) - 2e-9
    meas = []
    for n, _ in enumerate(phases):
        edge = PERIOD * (WARMUP_CYCLES + n + 1)
        start = edge - 1.5e-9
        window = f"from={edge - 0.5e-9:.6e} to={edge + 2e-9:.6e}"
        meas += [f"meas tran qp{n} integ i(Vhold_p) from={start:.6e} to={start + PERIOD:.6e}",
                 f"meas tran qi{n} integ i(Vhold_i) from={start:.6e} to={start + PERIOD:.6e}",
                 _phase_measure(f"phase{n}", half, edge),
                 f"meas tran t_ref{n} when v(ref)={half} rise=1 {window}",
                 f"meas tran t_up_on{n} when v(up)=v(upb) cross=1 {window}",
                 f"meas tran t_up_off{n} when v(up)=v(upb) cross=2 {window}",
                 f"meas tran t_dn_on{n} when v(dn)=v(dnb) cross=1 {window}",
                 f"meas tran t_dn_off{n} when v(dn)=v(dnb) cross=2 {window}"]
    return supplies(corner) + pumps(corner, kp, ki) + clocks(corner, edges) + f"""
* outputs held at their lock voltages
Vhold_p   vtune_p 0 {hold_p}
Vhold_i   vtune_i 0 {hold_i}
.option method=trap
.control
set num_threads=1
tran 5p {stop:.6e}
{chr(10).join(meas)}
.endc
"""


def _charges(corner, name, kp, ki, phases, hold_p, hold_i):
    """Charge per cycle of both pumps against the phase measured at the detector inputs."""
    count = len(phases)
    expect = [f"{key}{n}" for n in range(count) for key in ("qp", "qi", "phase", "t_ref", "t_up_on", "t_up_off",
                                                             "t_dn_on", "t_dn_off")]
    values = run(corner, name, _charge_deck(corner, kp, ki, phases, hold_p, hold_i), expect=expect)
    measured = [values[f"phase{n}"] for n in range(count)]
    if any(abs(m - p) > 50e-12 for m, p in zip(measured, phases)):
        raise Failure(f"{name}: detector input phases {measured} stray from the bench's {list(phases)}")
    return {"phases": measured,
            "qp": [values[f"qp{n}"] for n in range(count)],
            "qi": [values[f"qi{n}"] for n in range(count)],
            "up": [values[f"t_up_off{n}"] - values[f"t_up_on{n}"] for n in range(count)],
            "dn": [values[f"t_dn_off{n}"] - values[f"t_dn_on{n}"] for n in range(count)],
            "delay": values["t_up_on0"] - values["t_ref0"],
            "cpu_s": values["ngspice_cpu_s"]}


def _window_deck(corner, phases):
    period = PERIOD / 2
    edges, cycles = _edges(phases, warmup=1, period=period)
    half = corner.vdd / 2
    meas = []
    for n, phase in enumerate(phases):
        edge = period * (n + 2)
        flag = "late" if phase > 0 else "early"
        meas += [f"meas tran flag{n} find v({flag}) at={edge + 0.45 * period:.6e}",
                 _phase_measure(f"phase{n}", half, edge)]
    return supplies(corner) + pumps(corner, KP, KI) + clocks(corner, edges, ref_period=period) + f"""
Vhold_p   vtune_p 0 {half}
Vhold_i   vtune_i 0 {half}
.option method=trap
.control
set num_threads=1
tran 5p {period * (cycles + 1):.6e}
{chr(10).join(meas)}
.endc
"""


def _window(corner):
    """Late and early thresholds from one walk that alternates the two sides."""
    # Each flag is sampled on the edges of its own cycle, so half the reference
    # period changes nothing but the run time.
    phases = [sign * step for step in WINDOW_STEPS for sign in (1, -1)]
    values = run(corner, "window", _window_deck(corner, phases),
                 expect=[f"{key}{n}" for n in range(len(phases)) for key in ("flag", "phase")])
    thresholds = {}
    for side, sign in (("late", 1), ("early", -1)):
        cycles = [n for n, phase in enumerate(phases) if sign * phase > 0]
        walk = [sign * values[f"phase{n}"] for n in cycles]
        if any(b <= a for a, b in zip(walk, walk[1:])):
            raise Failure(f"{side} walk: detector input phases {walk} do not increase")
        flags = [values[f"flag{n}"] > corner.vdd / 2 for n in cycles]
        thresholds[side] = sign * window_threshold(walk, flags)
    return thresholds, values["ngspice_cpu_s"]


def detector(corner, window=True):
    """Reset pulse, switching delay, lock window and static phase offset at Kp 32 and Ki 16.

    Phases are taken at the detector inputs, as the loop bench takes its phase
    error, so the bench's source and buffer skew drops out. Without window,
    the lock window's run is left out and so are its figures: the loop
    stage's fixed-code runs never sample the late and early flags.
    """
    half = corner.vdd / 2
    jobs = [(_charges, (corner, "detector", KP, KI, DETECTOR_PHASES, half, half))]
    charges, *rest = parallel(jobs + ([(_window, (corner,))] if window else []))
    offset, slope_i = zero_crossing(charges["phases"], charges["qi"])
    offset_p, slope_p = zero_crossing(charges["phases"], charges["qp"])
    reset = reset_width(charges["up"], charges["dn"])
    result = {
        "reset_s": reset,
        "window_up_s": sum(charges["up"]) / len(charges["up"]),
        "window_dn_s": sum(charges["dn"]) / len(charges["dn"]),
        "delay_s": charges["delay"],
        "offset_s": offset,
        "offset_prop_s": offset_p,
        "gain_int_a": slope_i,
        "gain_prop_a": slope_p,
        "cpu_s": charges["cpu_s"],
    }
    if window:
        thresholds, cpu_window = rest[0]
        late, early = thresholds["late"], thresholds["early"]
        result |= {"window_s": (late - early) / 2, "late_threshold_s": late, "early_threshold_s": early,
                   "cpu_s": charges["cpu_s"] + cpu_window}
    return result


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
def filter_values(corner):
    """R_p with its switch, C_p to vcm and C_i, from small-signal runs with the pumps idle."""
    vdd = corner.vdd
    frequency = 1e6
    body = supplies(corner) + pumps(corner, KP, KI) + f"""
* filter with presets released and both pumps idle
Xlpf      vtune_p vtune_i vcm lo lo lo lo v_lo v_mid v_hi vp_lo vp_hi vdd 0  lpf
Vlo       lo  0 0
Vup       up  0 0
Vupb      upb 0 {vdd}
Vdn       dn  0 0
Vdnb      dnb 0 {vdd}

* vtune_i has no DC path, so a long bench resistor sets its operating point
Rbias_i   vtune_i vmid_i 1e9
Vmid_i    vmid_i 0 {vdd / 2}
Iac_p     0 vtune_p dc 0 ac 0
Iac_i     0 vtune_i dc 0 ac 0
Cw_vtp    vtune_p 0 5f
Cw_vti    vtune_i 0 5f
.control
set num_threads=1
op
let vp_dc = v(vtune_p) - v(vcm)
echo "vtune_p_minus_vcm = $&vp_dc"
alter @Iac_p[acmag] = 1
ac lin 1 {frequency} {frequency}
let yp = 1 / (v(vtune_p) - v(vcm))
let gp = real(yp)
let bp = imag(yp) / (2 * pi * frequency)
echo "r_p_ohm = $&gp"
echo "c_p_f = $&bp"
alter @Iac_p[acmag] = 0
alter @Iac_i[acmag] = 1
ac lin 1 {frequency} {frequency}
let yi = 1 / v(vtune_i)
let bi = imag(yi) / (2 * pi * frequency)
echo "c_i_f = $&bi"
.endc
"""
    values = run(corner, "filter", body, expect=["r_p_ohm", "c_p_f", "c_i_f"])
    # The echo gives the conductance under the resistance's name, so turn it over here.
    if values["r_p_ohm"] <= 0 or values["c_p_f"] <= 0 or values["c_i_f"] <= 0:
        raise Failure(f"filter values out of sign: {values}")
    return {"r_p": 1 / values["r_p_ohm"], "c_p": values["c_p_f"], "c_i": values["c_i_f"],
            "cpu_s": values["ngspice_cpu_s"]}


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------
PRESET_SEGMENT = 400e-9
PRESET_START = 200e-9
# field codes: 01 low, 10 middle, 11 high, 00 released
PRESET_STEPS = [("mid", "cm", 0b10, 0b10), ("lo", "lo", 0b01, 0b01), ("hi", "hi", 0b11, 0b11), ("mid", "cm", 0b10, 0b10)]
# Varactor loads on the tuning nodes as kit MIMs, sized to the loads that
# the model bench measured on the oscillator at tt before the range was
# re-centred (0.88 pF on vtune_p, 0.85 pF on vtune_i; 0.85 and 0.81 pF on
# the cells of fe8cce2), since cells/lpf.sp has no C_p of its own
VARACTOR_P = (20.7, 20.7)
VARACTOR_I = (20.3, 20.3)


def _preset_sources(field, codes, vdd):
    lines = []
    for bit in (0, 1):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for n, code in enumerate(codes[1:], start=1):
            t = PRESET_START + (n - 1) * PRESET_SEGMENT
            level = vdd * ((code >> bit) & 1)
            points += [(t, points[-1][1]), (t + 100e-12, level)]
        pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        lines += [f"V{field}{bit}_src {field}{bit}_src 0 pwl({pwl})",
                  f"X{field}{bit}_buf {field}{bit}_src 0 0 vdd_bench vdd_bench preset_{field}{bit} sky130_fd_sc_hd__buf_1"]
    return "\n".join(lines)


def presets(corner):
    """Ladder voltages, and the settling of each preset field to 1 mV with the loop's loads."""
    vdd = corner.vdd
    codes_p = [step[2] for step in PRESET_STEPS]
    codes_i = [step[3] for step in PRESET_STEPS]
    stop = PRESET_START + (len(PRESET_STEPS) - 1) * PRESET_SEGMENT
    body = supplies(corner) + pumps(corner, KP, KI) + f"""
* filter driven through its preset fields, pumps idle
Xlpf      vtune_p vtune_i vcm preset_p0 preset_p1 preset_i0 preset_i1 v_lo v_mid v_hi vp_lo vp_hi vdd 0  lpf
Vup       up  0 0
Vupb      upb 0 {vdd}
Vdn       dn  0 0
Vdnb      dnb 0 {vdd}
{_preset_sources("p", codes_p, vdd)}
{_preset_sources("i", codes_i, vdd)}

* varactor loads, kit MIM estimates of the oscillator's tuning inputs
Xvar_p    vtune_p 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_P[0]} l={VARACTOR_P[1]}
Xvar_i    vtune_i 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_I[0]} l={VARACTOR_I[1]}
Cw_vtp    vtune_p 0 5f
Cw_vti    vtune_i 0 5f
.option method=trap
.control
set num_threads=1
set wr_singlescale
tran 0.2n {stop:.6e} 0 1n
wrdata presets.txt v(vtune_p) v(vtune_i) v(vcm) v(v_lo) v(v_mid) v(v_hi) v(vp_lo) v(vp_hi)
echo "done = 1"
.endc
"""
    values = run(corner, "presets", body, expect=["done"])
    columns = read_table(corner.folder / "presets.txt")
    if len(columns) != 9:
        raise Failure("presets.txt does not hold the eight saved voltages")
    t, vtp, vti, vcm, v_lo, v_mid, v_hi, vp_lo, vp_hi = columns
    result = {}
    end = len(t) - 1
    for name, column in (("vcm", vcm), ("v_lo", v_lo), ("v_mid", v_mid), ("v_hi", v_hi), ("vp_lo", vp_lo), ("vp_hi", vp_hi)):
        result[name] = column[end]
    worst = {"p": 0.0, "i": 0.0}
    for n, (target_i, target_p, _, _) in enumerate(PRESET_STEPS[1:], start=1):
        start = PRESET_START + (n - 1) * PRESET_SEGMENT
        stop_segment = start + PRESET_SEGMENT
        points = [k for k in range(len(t)) if start <= t[k] <= stop_segment - 1e-12]
        times = [t[k] for k in points]
        for field, wave, target in (("p", vtp, target_p), ("i", vti, target_i)):
            segment = [wave[k] for k in points]
            final = segment[-1]
            settle = settling_time(times, segment, start, final)
            result[f"settle_{field}_{target}_s"] = max(result.get(f"settle_{field}_{target}_s", 0.0), settle)
            reference = {"cm": vcm, "mid": v_mid, "lo": v_lo if field == "i" else vp_lo,
                         "hi": v_hi if field == "i" else vp_hi}[target]
            result[f"error_{field}_{target}_v"] = final - reference[points[-1]]
            worst[field] = max(worst[field], settle)
    result["settle_p_s"] = worst["p"]
    result["settle_i_s"] = worst["i"]
    result["cpu_s"] = values["ngspice_cpu_s"]
    return result


# ----------------------------------------------------------------------------
# Bias start-up
# ----------------------------------------------------------------------------
START_EN = 50e-9
START_STOP = 1.5e-6


def startup(corner):
    """Time from en to the pump reference current within 1% of its final value."""
    vdd = corner.vdd
    body = supplies(corner, en="en_src") + pumps(corner, 63, 31, prop_out="hold", int_out="hold") + f"""
* enable edge, pumps idle on a held output
Ven       en_src 0 pwl(0 0 {START_EN:.6e} 0 {START_EN + 100e-12:.6e} {vdd})
Vup       up  0 0
Vupb      upb 0 {vdd}
Vdn       dn  0 0
Vdnb      dnb 0 {vdd}
Vhold     hold 0 {vdd / 2}

* copy of one proportional sink unit reads the pump reference current
Xcopy     sense iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense    sense 0 {vdd / 2}

* Gear integration, because trapezoidal steps ring on the gate-drain current
* of the copy by about 1% once the step grows.
.option method=gear
.control
set num_threads=1
set wr_singlescale
tran 0.2n {START_STOP:.6e} 0 2n
meas tran t_en when v(en)={vdd / 2} rise=1
wrdata startup.txt i(Vsense)
.endc
"""
    values = run(corner, "startup", body, expect=["t_en"])
    t, current = read_table(corner.folder / "startup.txt")[:2]
    current = [-c for c in current]
    tail = [c for time, c in zip(t, current) if time > 0.75 * START_STOP]
    final = sum(tail) / len(tail)
    if final <= 0:
        raise Failure(f"pump reference ends at {final:.3g} A")
    if max(tail) - min(tail) > 0.005 * final:
        raise Failure("pump reference is still moving at the end of the start-up run")
    error = [abs(c / final - 1) for c in current]
    settle = settling_time(t, error, values["t_en"], 0.0, band=START_BAND)
    return {"startup_s": settle, "iref_unit_a": final, "cpu_s": values["ngspice_cpu_s"]}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 1e8, 5


def _noise_deck(corner, kind, code):
    vdd = corner.vdd
    bits, prefix, cell = (PROP_BITS, "kp", "cp_prop") if kind == "prop" else (INT_BITS, "ki", "cp_int")
    ports = " ".join(f"{prefix}{bit}" for bit in range(bits))
    runs = []
    for plot, (state, levels) in enumerate((("on", (vdd, 0, vdd, 0)), ("off", (0, vdd, 0, vdd)))):
        runs += [f"alter V{node} dc = {level}" for node, level in zip(("up", "upb", "dn", "dnb"), levels)]
        runs += [f"noise v(probe) Vout dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                 f"setplot noise{2 * plot + 1}",
                 f"wrdata noise_{kind}_{state}.txt onoise_spectrum"]
    return supplies(corner) + f"""
* pump under test with both switches static; its output current is read by a
* noiseless current-controlled source on a held output
Xpump     up upb dn dnb {ports} iref_cp out vdd 0  {cell}
{code_lines(prefix, bits, code, vdd)}
Vup       up  0 0
Vupb      upb 0 {vdd}
Vdn       dn  0 0
Vdnb      dnb 0 {vdd}
Vout      out 0 {vdd / 2} ac 0
Hprobe    probe 0 Vout 1
.control
set num_threads=1
set wr_singlescale
op
let vds = @m.xbias.xosc_n.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vdsat = @m.xbias.xosc_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let gds = @m.xbias.xosc_n.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "thick_vds = $&vds"
echo "thick_vdsat = $&vdsat"
echo "thick_gds = $&gds"
{chr(10).join(runs)}
echo "done = 1"
.endc
"""


def _noise_run(corner, kind, code):
    values = run(corner, f"noise_{kind}", _noise_deck(corner, kind, code), expect=["done", "thick_vds"])
    spectra = {}
    for state in ("on", "off"):
        columns = read_table(corner.folder / f"noise_{kind}_{state}.txt")
        frequency, density = columns[0], [v * v for v in columns[1]]
        spectra[state] = (frequency, density)
    return spectra, values


def _bias_noise_run(corner):
    vdd = corner.vdd
    body = supplies(corner) + f"""
* pump reference read through a copy of one proportional sink unit
Xcopy     sense iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense    sense 0 {vdd / 2} ac 0
Hprobe    probe 0 Vsense 1

* filter alone for the noise of R_p
Xlpf      rp_p rp_i rp_cm lo lo lo lo v_lo v_mid v_hi vp_lo vp_hi vdd 0  lpf
Vlo       lo 0 0
Vrp_cm    rp_cm 0 {vdd / 2} ac 0
Rbias_i   rp_i rp_cm 1e9
.control
set num_threads=1
set wr_singlescale
op
let iu = -i(Vsense)
echo "iref_unit_a = $&iu"
noise v(probe) Vsense dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata noise_bias.txt onoise_spectrum
noise v(rp_p, rp_cm) Vrp_cm lin 1 1e5 1e5
setplot noise3
let rp_v = onoise_spectrum
let rp_v2 = rp_v * rp_v
echo "rp_noise_v2 = $&rp_v2"
echo "done = 1"
.endc
"""
    values = run(corner, "noise_bias", body, expect=["done", "iref_unit_a", "rp_noise_v2"])
    columns = read_table(corner.folder / "noise_bias.txt")
    return (columns[0], [v * v for v in columns[1]]), values


def pump_noise(corner, kp=KP, ki=KI):
    """Output noise current of each pump, on and off, the noise of R_p and of the pump reference."""
    (prop, values_p), (integral, values_i), (bias, values_b) = parallel([
        (_noise_run, (corner, "prop", kp)), (_noise_run, (corner, "int", ki)), (_bias_noise_run, (corner,))])
    result = {}
    for kind, spectra in (("prop", prop), ("int", integral)):
        for state, (frequency, density) in spectra.items():
            white, corner_hz = flicker_corner(frequency, density)
            result[f"{kind}_{state}_f_hz"] = frequency
            result[f"{kind}_{state}_a2_per_hz"] = density
            result[f"{kind}_{state}_white_a2_per_hz"] = white
            result[f"{kind}_{state}_flicker_corner_hz"] = corner_hz

    # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The only
    # such device in these decks is the oscillator bias replica, which sits in
    # saturation off the pump path; a triode point is replaced and printed.
    thick = values_b
    if thick.get("thick_vds", values_p["thick_vds"]) < values_p["thick_vdsat"]:
        result["thick_replaced_a2_per_hz"] = thermal_psd(values_p["thick_gds"], corner.temp)
        print(f"xbias.xosc_n in triode (vds {values_p['thick_vds']:.3f} V): 4kT*gds taken")
    frequency, density = bias
    unit = values_b["iref_unit_a"]
    if unit <= 0:
        raise Failure(f"pump reference current {unit:.3g} A")
    relative = [d / unit ** 2 for d in density]
    white, corner_hz = flicker_corner(frequency, relative)
    result["bias_f_hz"] = frequency
    result["bias_relative_per_hz"] = relative
    result["bias_relative_white_per_hz"] = white
    result["bias_flicker_corner_hz"] = corner_hz
    result["rp_v2_per_hz"] = values_b["rp_noise_v2"]
    result["cpu_s"] = values_p["ngspice_cpu_s"] + values_i["ngspice_cpu_s"] + values_b["ngspice_cpu_s"]
    return result


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
SPUR_CYCLES = 12
SPUR_WINDOW = 4


def ref_spur(corner, kvp_hz_per_v, kp=KP, ki=KI, vtune_i=None, vtune_p=None):
    """Reference spur at the 2 GHz output from the vtune_p ripple of the detector, pumps and filter in lock."""
    vdd = corner.vdd
    vtune_i = vdd / 2 if vtune_i is None else vtune_i
    vtune_p = vdd / 2 if vtune_p is None else vtune_p

    # static offset at these codes and tuning voltages, moved back to the sources
    charges = _charges(corner, "spur_offset", kp, ki, DETECTOR_PHASES, vtune_p, vtune_i)
    offset, _ = zero_crossing(charges["phases"], charges["qi"])
    phases, cpu = DETECTOR_PHASES, charges["cpu_s"]
    if beside := phases_beside(offset, phases):
        phases = beside
        charges = _charges(corner, "spur_offset_beside", kp, ki, phases, vtune_p, vtune_i)
        offset, _ = zero_crossing(charges["phases"], charges["qi"])
        cpu += charges["cpu_s"]
    skew = sum(m - p for m, p in zip(charges["phases"], phases)) / len(phases)

    # filter run at that offset
    edges = [PERIOD * (n + 1) + offset - skew for n in range(SPUR_CYCLES + 1)]
    start = PERIOD * (SPUR_CYCLES + 1 - SPUR_WINDOW)
    stop = PERIOD * (SPUR_CYCLES + 1)
    body = supplies(corner) + pumps(corner, kp, ki) + clocks(corner, edges) + f"""
* filter with presets released, varactor loads as kit MIM estimates
Xlpf      vtune_p vtune_i vcm lo lo lo lo v_lo v_mid v_hi vp_lo vp_hi vdd 0  lpf
Vlo       lo 0 0
Xvar_p    vtune_p 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_P[0]} l={VARACTOR_P[1]}
Xvar_i    vtune_i 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_I[0]} l={VARACTOR_I[1]}
Cw_vtp    vtune_p 0 5f
Cw_vti    vtune_i 0 5f
.ic v(vtune_i)={vtune_i} v(vtune_p)={vtune_p}
.option method=trap
.control
set num_threads=1
set wr_singlescale
tran 5p {stop:.6e} {start:.6e}
linearize
wrdata spur.txt v(vtune_p) v(vtune_i) v(vcm)
echo "done = 1"
.endc
"""
    run_values = run(corner, "spur", body, expect=["done"])
    t, vtp, vti, vcm = read_table(corner.folder / "spur.txt")[:4]
    ripple_p = fundamental(t, [a - b for a, b in zip(vtp, vcm)], F_REF)
    ripple_i = fundamental(t, vti, F_REF)
    drift = (vti[-1] - vti[0]) / (t[-1] - t[0])
    return {
        "spur_dbc": spur_dbc(kvp_hz_per_v, ripple_p),
        "ripple_p_v": ripple_p,
        "ripple_i_v": ripple_i,
        "offset_s": offset,
        "vtune_i_drift_v_per_s": drift,
        "cpu_s": cpu + run_values["ngspice_cpu_s"],
    }


# ----------------------------------------------------------------------------
# Crossing bench
# ----------------------------------------------------------------------------
def bench(corner):
    """The block figures alone, for the runs at the crossings of the ranges."""
    pumps_run = pump_tables(corner)
    detect = detector(corner)
    filters = filter_values(corner)
    preset = presets(corner)
    start = startup(corner)
    report({
        "pfd_reset_ps": detect["reset_s"] * 1e12,
        "pfd_offset_ps": detect["offset_s"] * 1e12,
        "window_late_ps": detect["late_threshold_s"] * 1e12,
        "window_early_ps": detect["early_threshold_s"] * 1e12,
        "cp_prop_mismatch_pct": pumps_run["prop_mismatch_pct"],
        "cp_int_mismatch_pct": pumps_run["int_mismatch_pct"],
        "cp_prop_code_sum_error_pct": pumps_run["prop_code_sum_error_pct"],
        "cp_int_code_sum_error_pct": pumps_run["int_code_sum_error_pct"],
        "r_p_kohm": filters["r_p"] / 1e3,
        "c_p_pf": filters["c_p"] * 1e12,
        "c_i_pf": filters["c_i"] * 1e12,
        "preset_settle_ns": max(preset["settle_p_s"], preset["settle_i_s"]) * 1e9,
        "startup_ns": start["startup_s"] * 1e9,
        "cpu_s": sum(part["cpu_s"] for part in (pumps_run, detect, filters, preset, start)),
    })


if __name__ == "__main__":
    main(bench)
