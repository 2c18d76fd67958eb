# iritankpll

iritankpll is the clock PLL of a 4 Gb/s-per-pin DRAM interface PHY on SKY130
(1.8 V ±5%, −40 to 105 °C). A 125 MHz reference locks a 4.000 GHz dual-tank
LC oscillator, designed for hard clipping, through a divide-by-32, and a CML
quadrature divider delivers 2 GHz I, IB, Q and QB into the PHY clock tree. A
dual-path charge pump drives separate proportional and integral varactors.
A register selects the dual-tank mode or a conventional-tank fallback, in
which a thick-oxide switch grounds the midpoint of the floating drain
capacitor and removes the even-mode resonance. Synthesisable SystemVerilog
(rtl/pll_ctrl.sv) sequences start-up, searches the band, trims the loop gain,
detects lock and holds the registers, and a C++ event-driven loop model
(model/) clocks that logic around the blocks' measured figures.

```
 ref 125M ─► pfd (late, early) ─┬─► cp_prop ─► R_p ‖ C_p to vcm ─► vtune_p ─┐
                                └─► cp_int ──► C_i ─────────────► vtune_i ─┤
                                                                           ▼
                    band[3:0], mode ───────────────► vco (coil_p, coil_s, vco_core, bank)
                                                                           │ d1, d2
  fbi, fbq ◄─ div4 ◄─ div_tspc ◄─ div_tspc ◄─ cml2cmos ◄─ div_cml ◄─────────┘
  125 MHz    500 MHz   1 GHz       2 GHz                  │ I, IB, Q, QB
                                                 4 × cml2cmos ─► ctree_stage
  pll_ctrl (clk_ref/2): sequencer, band search, gain trim, lock detect, registers
```

## 1. Results

Unless a table says otherwise, every figure below comes from one run: the
CI run of 2026-12-23, `.ci/run` on a fresh clone of commit 83afda4 on an
8-core machine, which ran `signoff run signoff/bank.toml` and `signoff run
signoff/pll.toml` with every bench at its corners. Each table says whether
its figures come from the schematic (transistor-level simulation of the
hand-written cells with junction areas and, in the undrawn blocks,
estimated wire loads), from the loop model (model/ fed
with figures measured on the schematic at that corner), or are estimates.
The bank (floating Cp, mode switch and band bank) is the one drawn block:
every bench that holds it (vco, vco_noise, model, loop) simulates its
capacitance extraction from layout/bank.tcl, and the rest of each deck is
schematic; "schematic" in a table below means that mix. Section 1.9 gives
the figures of the bank alone. Figures of runs made before the bank was
drawn (sections 1.6 and 1.8) say so.
"Dual" and "fallback" are the two oscillator modes.

### 1.1 Oscillator (vco bench, schematic)

The bench sweeps each of the 16 bands in each mode over the integral tuning
range in 0.1 V steps, and reads the waveform, gate gain and even-mode
resonance in the band nearest 4 GHz.

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Lowest frequency, dual / fallback (GHz) | 3.606 / 3.606 | 3.527 / 3.527 | 3.723 / 3.718 | at most 3.90 |
| Highest frequency, dual / fallback (GHz) | 4.198 / 4.212 | 4.178 / 4.187 | 4.236 / 4.242 | at least 4.10 |
| Least band overlap, dual / fallback (MHz) | 81 / 87 | 75 / 76 | 64 / 73 | at least 10 |
| Band nearest 4 GHz, dual / fallback | 4 / 4 | 4 / 4 | 6 / 6 | |
| k_vi at lock, dual (MHz/V) | 129 | 126 | 102 | |
| k_vp chord / local at vcm, dual (MHz/V) | 178 / 203 | 185 / 217 | 136 / 146 | |
| Tank current, dual (mA) | 8.07 | 7.86 | 8.12 | |
| Drain d1, min to max, dual (V) | 0.16 to 1.56 | 0.25 to 1.16 | 0.10 to 2.04 | |
| Fraction of the cycle with the drain below 0.2 V, dual | 0.19 | 0 | 0.32 | at least 0.25 (unmet) |
| Least gate gain G over the bands and tuning ends, dual | 0.82 | 0.90 | 0.73 | at least 2 (unmet) |
| Even mode over 2·f0, band at 4 GHz, dual / fallback | 1.017 / 0.977 | 0.985 / 0.953 | 1.035 / 0.997 | dual 0.90 to 1.10 |
| Even mode over 2·f0, every band, dual | 0.996 to 1.067 | 0.962 to 1.040 | 1.010 to 1.068 | 0.85 to 1.15 |
| Drain 2nd harmonic, dual over fallback | 1.29 | 1.35 | 1.15 | at least 2 (unmet) |
| Peak terminal voltage over rating, thick / thin oxide | 0.44 / 0.86 | 0.40 / 0.82 | 0.51 / 0.91 | at most 1 |

The even-mode resonance sits at 2·f0 in dual-tank mode and every device
stays within its rating, but the drain does not clip: the gate gain is 0.7
to 0.9 against the plan's 2 or more. doc/failures.rst (2.8 and 8) records the
cause and three attempts, and the three rows stand in signoff/pending.

### 1.2 Phase noise (vco_noise bench, estimate)

Phase noise at 1 MHz offset, from the impulse sensitivity function of the
simulated waveforms (charge kicks in one transient) and .noise at the
cycle's bias points, in the band nearest 4 GHz. These are estimates.

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| L(1 MHz), dual / fallback (dBc/Hz) | −115.8 / −115.5 | −112.9 / −114.1 | −117.7 / −117.6 | dual at most −108 |
| Advantage of dual over fallback (dB) | +0.37 | −1.28 | +0.08 | stretch: at least 3 (unmet) |

The largest sources at tt in dual-tank mode are the cross-coupled pair
(−120.3 dBc/Hz), the varactor well feeds (−122.3), the varactor gate bias
(−123.4) and the varactor bias ladder (−123.9) (doc/plots/phase_noise.png).
At ss the bank's bias resistors come next (−117.9 dual, −125.5 fallback).

### 1.3 Loop (model bench, loop model)

The model bench measures every block at the corner on the schematic
(pump tables, detector, filter, presets, start-up, divider delay, the tuning
curve of every band in each mode, oscillator noise), then runs the loop
model from reset, with the Verilated control logic doing the band search,
the gain trim and acquisition. Bandwidth and peaking are read from the
model's closed-loop phase transfer after trim. Jitter is integrated from
10 kHz to 62.5 MHz and is an estimate.

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Band, Kp, Ki after calibration, dual | 4, 44, 22 | 3, 44, 22 | 6, 57, 29 | |
| Band, Kp, Ki after calibration, fallback | 4, 40, 20 | 4, 44, 22 | 6, 50, 25 | |
| Bandwidth, dual / fallback (MHz) | 4.39 / 4.33 | 4.18 / 4.43 | 4.37 / 4.24 | 3 to 5 |
| Peaking, dual / fallback (dB) | 0.63 / 0.68 | 0.60 / 0.32 | 0.93 / 0.98 | at most 1.5 |
| Lock time from reset, dual / fallback (µs) | 9.82 / 9.96 | 9.32 / 9.91 | 9.19 / 9.85 | at most 12 |
| Random jitter, dual / fallback (ps rms, estimate) | 0.49 / 0.51 | 0.62 / 0.59 | 0.40 / 0.44 | 1.5 / 2 |
| Reference spur (dBc) | | −52.9 | | at most −40, at ss |

Block figures measured by the same bench on the schematic:

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Budget |
|---|---|---|---|---|
| Detector reset pulse (ps) | 184 | 244 | 152 | 150 to 250 |
| Detector offset (ps) | 0.80 | −3.71 | 3.79 | |
| Pump mismatch, proportional / integral (%) | 2.80 / 3.34 | 3.69 / 3.72 | 2.79 / 3.75 | at most 5 |
| Preset settling, integral / proportional (ns) | 44 / 43 | 61 / 56 | 31 / 32 | 64 |
| Bias start-up (µs) | 0.201 | 0.266 | 0.157 | 0.25 (missed at ss) |
| Divider delay (ps) | 905 | 1213 | 702 | |

### 1.4 Transistor loop, two-run form (loop bench, schematic)

At each corner the loop bench runs the specification's two-run form. The
settling run uses a behavioural oscillator and dividers fitted at the corner
by the same command (from tuning staircases of the transistor oscillator in
the band the search picks, with four extra proportional levels about vcm),
with the transistor bias, detector, pumps and filter, from a 1 ns reference
step. The transistor run then starts the whole transistor deck from the
settled state with a 250 ps phase step and runs ten reference cycles; the
loop model runs from the same start, and the model error is the largest
difference of the two step responses as a share of the step. At tt both
modes run; at ss and ff, dual-tank mode.

| Figure | tt_27C_1v80 dual / fallback | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Band, Kp, Ki | 4, 42, 21 / 4, 42, 21 | 4, 44, 22 | 6, 53, 27 | |
| Phase error, last 40 cycles of the settling run (ps) | 4.98 / 5.29 | 7.96 | 1.76 | at most 50 |
| Drift between the last two 20-cycle windows (ps) | 1.32 / 1.08 | 3.21 | 0.64 | at most 5 |
| Mean phase error in lock, settling run, magnitude (ps) | 3.70 / 4.00 | 4.58 | 1.24 | at most 12 |
| Feedback count error, transistor run | 0 / 0 | 0 | 0 | 0 |
| Correction of the 250 ps step in ten cycles (%) | 85.0 / 86.4 | 97.3 | 76.6 | at least 10 |
| Model error over the ten cycles (% of the step) | 15.0 / 15.7 | 17.0 | 13.2 | at most 20 |
| Supply power in lock, transistor run (mW) | 28.14 / 28.13 | 25.12 | 31.64 | at most 36 at tt |

### 1.5 Divider and logic

The divider bench (schematic, tt_27C_1v80) runs 20 fixed-seed mismatch
samples of the chain at 4 GHz; the worst quadrature error of the 2 GHz
phases is 3.84° (limit 5°), at sample 6. The logic bench runs 20 cases of
tests/cases/logic/ with the Verilated pll_ctrl inside the loop model and
an Icarus reset test: 0 failures and 0 unknown output bits after reset.

### 1.6 Whole transistor loop (make loop-whole, schematic, before the drawn bank)

`make loop-whole` runs the whole transistor deck from a 1 ns reference step
for 2.3 µs at each corner (tt in both modes), and compares it with the loop
model over the whole step response. It is not part of CI. It ran twice on
2026-12-22, each time with the three corners side by side on 4 of the
machine's 8 cores while a CI run held the other 4. The second run, on
commit 51a4817, gives the figures below. The phase figures are read over
the last 40 reference cycles of the 2.3 µs run. Both runs predate the drawn
bank: they simulated the bank's schematic with estimated wire loads and Cp
of 11.97 µm, and `make loop-whole` has not been run on the extracted bank.

| Figure | tt_27C_1v80 dual / fallback | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Phase error, last 40 cycles (ps) | 8.33 / 6.79 | 8.58 | 0.72 | at most 50 |
| Drift between the last two 20-cycle windows (ps) | 0.69 / 0.69 | 1.70 | 0.13 | at most 5 |
| Mean phase error (ps) | 7.77 / 6.17 | 7.05 | 0.61 | at most 12 |
| Correction of the 1 ns step (%) | 99.94 / 99.94 | 99.85 | 99.99 | |
| Model error over the whole step response (% of the step) | 10.9 / 10.6 | 11.7 | 9.6 | at most 20 |
| Supply power in lock (mW) | 28.18 / 28.19 | 25.12 | 31.78 | at most 36 at tt |
| CPU of the transistor run (s) | 3855 / 4038 | 3693 | 4290 | |
| CPU of the whole command (s) | 8238 (both modes) | 3918 | 4589 | |

At ss the loop is still settling at the end of the run: vtune_i still
rises by about 1.2 mV a 20-cycle window, and the drift is 1.7 ps, within
its limit.

The first run, on commit bda5bc1, read a mean phase error of 29.3 ps (tt,
dual), 27.7 ps (tt, fallback), 37.6 ps (ss, still settling) and 13.4 ps
(ff), against 5 to 6 ps in the settling runs of CI. The feedback edge came
straight from the div4 flip-flop, four times slower than the buffered ref,
and moved the detector's balance (doc/failures.rst 4.13); div4 now drives
fbi and fbq through clkbuf_2. In that run the model error was 10.0 to 11.7%
and each transistor run took 3578 to 4008 CPU-seconds.

### 1.7 CPU time

CPU seconds (user and system) of each bench at each corner in the CI run
above, on an 8-core AMD EPYC machine, as each bench prints it (cpu_s).

| Bench | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| vco | 519 | 514 | 533 |
| vco_noise | 339 | 343 | 351 |
| model | 861 | 952 | 894 |
| loop (tt: both modes side by side) | 1259 | 657 | 749 |
| divider (20 mismatch samples) | 690 | | |
| logic (no corner) | 1.6 | | |

The whole CI run took 2459 s (41 minutes) of wall time on 8 cores (nproc
8) and 12,598 CPU seconds (210 CPU-minutes, 3.5 CPU-hours): the bank's
sign-off about 30 s, the spec check of signoff/pll.toml 1372 s of wall time
and its three faults 1028 s, since each circuit fault reruns its row's bench at
every corner (the vco bench for the bank fault, the model bench for the
pump fault). That is above the 30 minutes and the 2.5 CPU-hours that CI
aims at. The extracted bank holds one device for each switch finger and
259 wiring capacitors, and it raised the vco bench from about 330 to 520
CPU-seconds a corner, vco_noise from 225 to 345 and model from 700 to 900,
against the CI run of commit 2ab73fd on the bank's schematic (10,757
CPU-seconds, 37 minutes). An earlier run with the extracted bank, of
commit ed18852 with the same circuits, took 2527 s and 12,740 CPU-seconds and gave the same figures
to the last digit. A fresh-clone run of commit a54e156
held to 2 of the 8 cores (`taskset -c 0,1`, so that every pool was sized
for 2), gave the same figures to the last digit in 6726 s (112 minutes) of
wall time and 12,060 CPU-seconds: the spec check 4301 s and the faults
2364 s. That is within the 120 minutes allowed on 2 cores, by 8 minutes.

### 1.8 Crossings of the ranges

The shortest bench of each block ran once at the crossings that the
specification's ranges allow (ss at −40 °C and 1.71 V, ff at 105 °C and
1.71 V, ss devices with low passives, ff devices with high passives), with
`make crossings`, outside CI. doc/corners.rst gives the figures and the
misses, which stand in signoff/pending.

### 1.9 Drawn bank (signoff/bank.toml, extracted layout)

layout/bank.tcl draws the bank in Magic from the kit's device generators
(`make layout`): thick-oxide switches on the axis of symmetry, d1 and g1
above it and d2 and g2 mirrored below, the units in binary order left to
right, each with its MIM arrays beyond its switch, and the kit inverters in
a short row of cells at the right end (doc/plots/bank_layout.png). Magic's
full rules and the kit's KLayout deck find no error, and Netgen matches the
drawing to cells/bank.sp. The figures below come from `signoff run
signoff/bank.toml` in the CI run above. The bank bench drives d1/d2
differentially at 4 GHz in both modes, and in common mode at 8 GHz, where
the even-mode resonance sits, with all bands off.

| Figure | tt_27C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Area, 172.7 × 124.8 µm (µm²) | 21,558 | | | |
| Capacitance across d1/d2, all bands off (fF) | 278.5 | 304.5 | 253.2 | |
| Step of band bit 0 (fF) | 10.22 | 12.39 | 8.26 | |
| Step of band bit 3 (fF) | 92.9 | 112.6 | 75.2 | |
| Bit 3 over bit 0 | 9.09 | 9.09 | 9.10 | 7 to 9.7 |
| On-state Q of the largest unit | 15.5 | 9.6 | 25.0 | |
| Capacitance across d1/d2, all bands off, fallback (fF) | 278.5 | 304.5 | 253.2 | |
| Common-mode capacitance of each side at 8 GHz, dual / fallback (fF) | 290.7 / 412.6 | 313.7 / 428.0 | 267.4 / 382.8 | |

The mode switch leaves the differential load as it is and adds 114 to
122 fF to each side in common mode, the part of Cp that the floating
midpoint hides in dual-tank mode. That is small against the common-mode
capacitance of the whole drain node, so fallback moves the even mode only
from 0.99–1.04 to 0.95–1.00 of 2·f0 (vco bench) and does not remove it
(doc/failures.rst 2.12). On the bank's schematic the same bench reads 8.08
to 8.11 for bit 3 over bit 0, a Q of 26.2, 14.1 and 50.4, and 122 fF
added by the mode switch at tt. Extraction lowers every band at tt by
87 to 162 MHz (2.3 to 3.8%), most in band 0 where the fixed capacitance
weighs most; doc/bank_shift.rst lists each band in both modes (`make
bank-shift`, vco bench on the schematic and on the extracted bank, at
commit 291af88). Cp was re-sized from 11.97 to 9.50 µm for this wiring
(doc/failures.rst 9.4). The layout fault bank_missing_via, a via row left
out of one unit, is caught by LVS.

### 1.10 Plots

`make plots` (tools/plots.py) draws the PNG files in doc/plots from a run
folder; the committed ones come from the CI run above, at tt_27C_1v80, and
the bank's picture from its layout:

- tuning_curves.png: every band in both modes (vco bench, schematic with
  the extracted bank);
- vco_waveforms.png: one cycle of drains and gates in both modes (vco bench,
  schematic with the extracted bank);
- phase_noise.png: phase noise at 1 MHz by source in both modes (vco_noise
  bench, estimate, with the extracted bank);
- lock_transient.png: the settling run and the ten-cycle transistor run with
  the loop model from the same start, in both modes (loop bench, schematic
  with the extracted bank, and loop model);
- bank_layout.png: the drawn bank (layout/bank.tcl), rendered by
  tools/layout_png.py with KLayout's Python module.

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these
machines (`signoff help`). It judges the project against the specification's
limits in `signoff/pll.limits.toml`, a copy of the locked limits, through the
configuration `signoff/pll.toml`, and the drawn bank alone through
`signoff/bank.toml` (kind analog: DRC, LVS, capacitance extraction and the
bank bench). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`,
the one list of unmet figures and unbuilt parts, which CI prints. In the CI
run above, signoff/bank.toml ended SIGNOFF PASS, with its layout fault
caught by LVS. signoff/pll.toml ended SIGNOFF OPEN: 37 of 45 spec items
passed, and its three faults (tests/faults/) were each caught. Open are the
oscillator's clipping, gate gain and second harmonic rows, and the five rows
of the logic's OpenROAD flow, which is not built yet. So the project as a
whole is not signed off.

## 3. Building and testing

The test command is

    make test

which builds the kit cells with junction estimates (`build/kit/`), the loop
model, and runs the unit tests of the project's own measurements and of the
model. `.ci/run` installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, prints the open items
and the CPU time of the run. `make sim BENCH=vco CORNER=ss_105C_1v71` runs
one bench at one corner. `make loop-whole` and `make crossings` run the
longer sweeps of sections 1.6 and 1.8. `make layout` draws the bank into
build/bank, and `make bank-shift` writes doc/bank_shift.rst. `make plots`
draws doc/plots from the last run.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vco.sp and pll_top.sp are the levels above the leaves |
| rtl/ | pll_ctrl.sv, the control logic |
| model/ | the C++ loop model around the Verilated logic, and its tests |
| benches/ | command benches (vco.py, vco_noise.py, divider.py, loop.py for model and loop, logic.py), the deck runner, the phase measurement, and the configurations of the longer sweeps |
| benches/behavioural/ | behavioural oscillator and divider for the settling run of the two-run form |
| benches/*.sp | block characterisation decks (bias, detector and pumps) |
| tests/ | unit tests of the measurements (`make test`); cases/ holds the logic cases, faults/ the planted test bugs |
| layout/ | bank.tcl, the Magic script of the drawn bank (its .mag and GDS go to build/bank) |
| tools/ | kit-cell generator, the plot scripts and the band-shift table |
| doc/ | datasheet, register map, design review, corner crossings, design failures, plots |
| signoff/ | configuration, locked limits and open items |
