# iritankpll

iritankpll is the clock PLL of a 4 Gb/s-per-pin DRAM interface PHY on SKY130
(1.8 V ±5%, −40 to 105 °C). A 125 MHz reference locks a 4.000 GHz dual-tank
hard-clipping LC oscillator through a divide-by-32, and a CML quadrature
divider delivers 2 GHz I, IB, Q and QB into the PHY clock tree. A dual-path
charge pump drives separate proportional and integral varactors. A register
selects the dual-tank mode or a conventional-tank fallback, in which an NMOS
switch grounds the midpoint of the floating drain capacitor and removes the
even-mode resonance.

```
 ref 125M ─► pfd (late, early) ─┬─► cp_prop ─► R_p ‖ C_p to vcm ─► vtune_p ─┐
                                └─► cp_int ──► C_i ─────────────► vtune_i ─┤
                                                                           ▼
                    band[3:0], mode ───────────────► vco (coil_p, coil_s, vco_core, bank)
                                                                           │ d1, d2
  fbi, fbq ◄─ div4 ◄─ div_tspc ◄─ div_tspc ◄─ cml2cmos ◄─ div_cml ◄─────────┘
  125 MHz    500 MHz   1 GHz       2 GHz                  │ I, IB, Q, QB
                                                 4 × cml2cmos ─► ctree_stage
```

## 1. Results

Every figure below is from a schematic simulation with junction areas and
estimated wire loads. None comes from an extracted layout, because no block is
drawn yet. The table names the bench of `signoff/pll.toml` that made each
figure and its corner.

The figures below come from the CI run of `signoff run signoff/pll.toml`
on this commit's cells, one bench at each corner. "Dual" and "fallback" are
the two oscillator modes.

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit | Bench |
|---|---|---|---|---|---|
| Lowest frequency, dual / fallback (GHz) | 3.479 / 3.480 | 3.478 / 3.479 | 3.525 / 3.524 | at most 3.90 | vco |
| Highest frequency, dual / fallback (GHz) | 4.324 / 4.326 | 4.355 / 4.358 | 4.299 / 4.297 | at least 4.10 | vco |
| Least band overlap, dual / fallback (MHz) | 135 / 137 | 89 / 90 | 138 / 141 | at least 10 | vco |
| k_vi, dual (MHz/V) | 198 | 153 | 198 | | vco |
| k_vp chord / local at vcm, dual (MHz/V) | 235 / 230 | 181 / 168 | 260 / 273 | | vco |
| Quadrature error, worst of 20 mismatch samples (°) | 3.84 | | | at most 5 | divider |
| Detector phase error, last 40 cycles, dual / fallback (ps) | 33 / 34 | 27 | 40 | at most 50 | loop |
| Phase drift between the last two 20-cycle windows (ps) | below 0.001 | below 0.001 | below 0.001 | at most 5 | loop |
| Supply power in lock, dual (mW) | 24.8 | 22.4 | 27.4 | at most 36 at tt | loop |
| CPU time of the loop bench (s) | 860 dual + 860 fallback | 796 | 879 | 1800 a corner | loop |

The transistor loop starts from the band and vtune_i lock voltage chosen by
a tuning run of the oscillator in the same command, with Kp 32, Ki 16 and
the reference edge 1 ns after the first feedback edge, and runs 2.3 µs with
a 5 ps maximum step. It locks in both modes at tt and in dual-tank mode at
ss and ff. The residual error of 27 to 40 ps is the static offset of the
pumps, whose currents balance with the feedback edge late. Every corner runs
the whole loop on transistors in under 30 minutes of CPU, so the two-run form
of the specification is not needed. The figures of the loop model, the
oscillator noise and the control logic are not built yet and stand in
`signoff/pending`.

The plots in doc/plots are drawn by `make plots` (tools/plots.py) from the
folders of that CI run: the tuning curves of both modes at tt
(tuning_curves.png) and the lock transient of the loop bench at tt in both
modes (lock_transient.png).

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these
machines (`signoff help`). It judges the project against the specification's
limits in `signoff/pll.limits.toml`, a copy of the locked limits, through the
configuration `signoff/pll.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, the one list of unmet figures and unbuilt parts,
which CI prints.

## 3. Building and testing

The test command is

    make test

which builds the kit cells with junction estimates (`build/kit/`) and runs the
unit tests of the project's own measurements. `.ci/run` installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the open items. `make sim BENCH=vco CORNER=ss_105C_1v71`
runs one bench at one corner. `make plots` draws the PNG files in `doc/plots/`
from the last run.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vco.sp and pll_top.sp are the levels above the leaves |
| benches/ | command benches (vco.py, divider.py, loop.py), the deck runner and the phase measurement |
| benches/behavioural/ | behavioural oscillator and divider for the settling run of the two-run form |
| benches/*.sp | block characterisation decks (bias, detector and pumps) |
| tests/ | unit tests of the measurements (`make test`) |
| tools/ | kit-cell generator and the plot script |
| doc/ | datasheet notes, design review, design failures, plots |
| signoff/ | configuration, locked limits and open items |
