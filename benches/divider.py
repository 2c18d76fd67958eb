#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py           Divider chain bench, quadrature and toggling
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and timing
# ----------------------------------------------------------------------------
TANK_GHZ      = (3.4, 4.0, 4.7)      # toggling range, locked frequency in the middle
LOCKED_GHZ    = 4.0
TANK_OFFSET   = 1.25                 # V, drains swing 0 to 2.5 V
TANK_SWING    = 1.25                 # V, amplitude a side
TANK_OHMS     = 200                  # source impedance a side, near the tank's
NB_CML_AMPS   = 100e-6               # current of the bias cell's nb_cml diode
RESET_NS      = 3                    # rst held high from power-up
PHASE_CYCLE   = 40                   # 2 GHz cycle whose rising edges are compared
STEP_PS       = 2
SAMPLE_STOP   = 28e-9                # a mismatch sample's run: its last measure, the eighth 2 GHz
                                     # cycle after the compared one, falls at 24.5 ns at tt_27C_1v80


def quadrature_error(rising, period):
    """Largest deviation from 90 degrees between successive phases I, Q, IB, QB.

    rising holds one rising-edge time for each of "i", "q", "ib" and "qb", in
    any period. Phases out of order give gaps far from 90 degrees, so a swapped
    pair or a reversed sequence reads as a large error.
    """
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    names = ("i", "q", "ib", "qb")
    missing = [name for name in names if name not in rising or not math.isfinite(rising[name])]
    if missing:
        raise ValueError("no rising edge for " + ", ".join(missing))
    phase = [((rising[name] - rising["i"]) / period * 360.0) % 360.0 for name in names]
    gaps = [(phase[(k + 1) % 4] - phase[k]) % 360.0 for k in range(4)]
    return max(abs(gap - 90.0) for gap in gaps)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def body(corner, tank_ghz, stop=None):
    half = corner.vdd / 2
    stop = stop or max(36e-9, (RESET_NS * 1e-9) + 3.2 * 32 / (tank_ghz * 1e9))
    measures = []
    for name, node in (("i", "tree_i"), ("q", "tree_q"), ("ib", "tree_ib"), ("qb", "tree_qb")):
        measures.append(f"meas tran rise_{name} when v({node})={half} rise={PHASE_CYCLE}")
    measures += [
        f"meas tran rise_end when v(tree_i)={half} rise={PHASE_CYCLE + 8}",
        f"meas tran fbi_first when v(fbi)={half} rise=2",
        f"meas tran fbi_second when v(fbi)={half} rise=3",
        f"meas tran fbq_first when v(fbq)={half} rise=2",
    ]
    for name in ("clk_i", "clk_ib", "clk_q", "clk_qb"):
        measures += [f"meas tran {name}_up when v({name})={half} rise={PHASE_CYCLE}",
                     f"meas tran {name}_down when v({name})={half} fall={PHASE_CYCLE}"]
    window = f"from={stop - 8e-9:.4g} to={stop:.4g}"
    for supply in ("cml", "buffers", "tspc", "div4"):
        measures.append(f"meas tran current_{supply} avg i(vdd_{supply}) {window}")
    measures = "\n".join(measures)
    return f"""
.param tank_hz={tank_ghz * 1e9:.6g}

* supplies, one a block so that each block's power is read
vdd_cml      vdd_cml      0  {{vdd}}
vdd_buffers  vdd_buffers  0  {{vdd}}
vdd_tspc     vdd_tspc     0  {{vdd}}
vdd_div4     vdd_div4     0  {{vdd}}
vdd_bench    vdd_bench    0  {{vdd}}

* nb_cml as the bias cell delivers it
inb          vdd_bench  nb_cml  {NB_CML_AMPS}
XMnb         nb_cml nb_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank drains through the tank's own source impedance
vtank_p      tank_p  0  sin({TANK_OFFSET} {TANK_SWING} {{tank_hz}} 0 0 0)
vtank_n      tank_n  0  sin({TANK_OFFSET} {TANK_SWING} {{tank_hz}} 0 0 180)
Rtank_p      tank_p  d1  {TANK_OHMS}
Rtank_n      tank_n  d2  {TANK_OHMS}

* reset from the logic, through a kit buffer
vreset       reset_src  0  pwl(0 {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + 0.1}n 0)
Xreset       reset_src 0 0 vdd_bench vdd_bench rst sky130_fd_sc_hd__buf_1

* divider chain as placed in the top level
Xdiv_cml     d1 d2 ip in qp qn nb_cml vdd_cml 0 div_cml
Xclk_i       ip in clk_i  nb_cml vdd_buffers 0 cml2cmos
Xclk_ib      in ip clk_ib nb_cml vdd_buffers 0 cml2cmos
Xclk_q       qp qn clk_q  nb_cml vdd_buffers 0 cml2cmos
Xclk_qb      qn qp clk_qb nb_cml vdd_buffers 0 cml2cmos
Xclk_fb      qp qn clk_fb nb_cml vdd_buffers 0 cml2cmos
Xclk_dummy   ip in clk_dummy nb_cml vdd_buffers 0 cml2cmos
Xtree_i      clk_i  tree_i  vdd_buffers 0 ctree_stage
Xtree_ib     clk_ib tree_ib vdd_buffers 0 ctree_stage
Xtree_q      clk_q  tree_q  vdd_buffers 0 ctree_stage
Xtree_qb     clk_qb tree_qb vdd_buffers 0 ctree_stage
Xtspc_1g     clk_fb fb_1g fb_1g_b vdd_tspc 0 div_tspc
Xtspc_500m   fb_1g fb_500m fb_500m_b vdd_tspc 0 div_tspc
Xdiv4        fb_500m rst fbi fbq vdd_div4 0 div4

* pfd and counter inputs on fbi and fbq
Xload_fbi    fbi 0 0 vdd_bench vdd_bench load_fbi sky130_fd_sc_hd__inv_1
Xload_fbq    fbq 0 0 vdd_bench vdd_bench load_fbq sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran {STEP_PS}p {stop:.4g} 0 {STEP_PS}p
{measures}
let period = (rise_end - rise_i) / 8
print period
.endc
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def run(corner):
    figures = {}
    cpu_s = 0.0

    # A mismatch sample needs only the locked frequency, because the row it
    # feeds is the quadrature of the delivered 2 GHz phases.
    for tank_ghz in (LOCKED_GHZ,) if corner.seed else TANK_GHZ:
        tag = f"{round(tank_ghz * 1000)}mhz"
        stop = SAMPLE_STOP if corner.seed else None
        text = ngspice.deck(corner, f"divider chain at {tank_ghz} GHz", body(corner, tank_ghz, stop))
        _, values = ngspice.simulate(corner, f"divider_{tag}", text, minutes=15,
                                     expect=("period", "rise_i", "rise_q", "rise_ib", "rise_qb",
                                             "fbi_first", "fbi_second", "fbq_first"))
        cpu_s += values["ngspice_cpu_s"]
        period = values["period"]
        division = tank_ghz * 1e9 * period
        if abs(division - 2) > 0.02:
            raise ngspice.Failure(f"div_cml divides {tank_ghz} GHz by {division:.3f}, not 2")
        feedback = tank_ghz * 1e9 * (values["fbi_second"] - values["fbi_first"])
        if abs(feedback - 32) > 0.3:
            raise ngspice.Failure(f"chain divides {tank_ghz} GHz by {feedback:.2f}, not 32")

        rising = {name: values[f"rise_{name}"] for name in ("i", "q", "ib", "qb")}
        error = quadrature_error(rising, period)
        lag = ((values["fbq_first"] - values["fbi_first"]) / (feedback / (tank_ghz * 1e9)) * 360) % 360
        duty = max(abs(((values[f"{name}_down"] - values[f"{name}_up"]) / period) % 1.0 - 0.5) * 100
                   for name in ("clk_i", "clk_ib", "clk_q", "clk_qb"))

        figures[f"division_{tag}"] = division
        figures[f"feedback_division_{tag}"] = feedback
        figures[f"quadrature_error_{tag}_deg"] = error
        figures[f"fbq_lag_{tag}_deg"] = lag
        figures[f"duty_error_{tag}_pct"] = duty
        if tank_ghz == LOCKED_GHZ:
            figures["quadrature_error_deg"] = error
            for supply in ("cml", "buffers", "tspc", "div4"):
                figures[f"power_{supply}_mw"] = -values[f"current_{supply}"] * corner.vdd * 1e3

    figures["cpu_s"] = cpu_s
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(run)
