# iritankpll

iritankpll is the clock PLL of a 4 Gb/s-per-pin DRAM interface PHY on SKY130
(1.8 V ±5%, −40 to 105 °C). A 125 MHz reference locks a 4.000 GHz dual-tank
LC oscillator, designed for hard clipping, through a divide-by-32, and a CML
quadrature divider delivers 2 GHz I, IB, Q and QB into the PHY clock tree. A
dual-path charge pump drives separate proportional and integral varactors.
A register selects the dual-tank mode or a conventional-tank fallback, in
which thick-oxide switches ground the midpoint of the floating drain
capacitor and leave the drain coil's centre-tap capacitor floating, which
moves the even-mode resonance well above twice the oscillation frequency
(doc/failures.rst 2.17). Synthesisable SystemVerilog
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

Every figure in this section comes from one run unless it says otherwise:
the CI run of 2026-12-23, `.ci/run` on a fresh clone of commit ae7ac56,
which ran `signoff run signoff/bank.toml` and `signoff run
signoff/pll.toml` with every bench at its corners. "Schematic" means the
hand-written cells simulated with junction areas and, in the undrawn
blocks, estimated wire loads; the drawn bank is simulated from its
capacitance extraction in every bench that holds it. "Model" means the loop
model fed with figures measured on that schematic at the corner. Phase
noise and jitter are estimates. doc/datasheet.rst (section 6) gives every
figure at each corner and mode, in tables that tools/datasheet.py wrote
from the same run.

The table below is the specification as signoff judged it
(build/signoff/pll/spec/table.md of that run): the worst value over the
corners, where it fell, and the other extreme.

| Row | Limit | Worst | Where | Other extreme | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, dual / fallback (GHz) | at most 3.90 | 3.720 / 3.715 | ff_n40C_1v89 | 3.530 / 3.530 | vco, schematic | met |
| Highest frequency, dual / fallback (GHz) | at least 4.10 | 4.180 / 4.188 | ss_105C_1v71 | 4.237 / 4.244 | vco, schematic | met |
| Least band overlap, dual / fallback (MHz) | at least 10 | 64 / 73 | ff_n40C_1v89 | 81 / 87 | vco, schematic | met |
| Phase noise at 1 MHz, dual (dBc/Hz) | at most −108 | −113.2 | ss_105C_1v71 | −117.8 | vco_noise, estimate | met |
| Phase-noise advantage of dual-tank (dB) | stretch: at least 3 | −1.22 | ss_105C_1v71 | +0.37 | vco_noise, estimate | missed (stretch) |
| Random jitter, dual / fallback (ps rms) | at most 1.5 / 2 | 0.62 / 0.60 | ss_105C_1v71 | 0.40 / 0.44 | model, estimate | met |
| Bandwidth after trim, dual / fallback (MHz) | 3 to 5 | 4.39 / 4.32 | ff / tt | 4.21 / 4.18 | model | met |
| Peaking, dual / fallback (dB) | at most 1.5 | 0.93 / 0.98 | ff_n40C_1v89 | 0.58 / 0.33 | model | met |
| Lock time from reset, dual / fallback (µs) | at most 12 | 10.62 / 9.96 | ff / tt | 8.95 / 9.65 | model | met |
| Reference spur (dBc) | at most −40 | −52.9 | ss_105C_1v71 | | model | met |
| Quadrature error, 20 mismatch samples (°) | at most 5 | 3.84 | tt, sample 6 | 0.55 | divider, schematic | met |
| Phase error in lock, transistors (ps) | at most 50 | 6.82 | ss_105C_1v71 | 1.86 | loop, schematic | met |
| Drift in lock, transistors (ps) | at most 5 | 1.48 | tt_27C_1v80 | 0.76 | loop, schematic | met |
| Model against transistors, phase step (%) | at most 20 | 15.98 | tt_27C_1v80 | 13.11 | loop, schematic and model | met |
| Power in lock, dual, tt (mW) | at most 36 | 28.24 | tt_27C_1v80 | | loop, schematic | met |
| Logic bench failures, cases, unknown bits after reset | 0, at least 6, 0 | 0, 20, 0 | | | logic | met |
| Route violations of the logic | 0 | 0 | | | flow | met |
| Setup / hold slack, slow corner, 5% derate (ns) | at least 0 | 0.118 / 0.623 | | | flow | met |
| Setup / hold slack, fast corner, 5% derate (ns) | at least 0 | 2.880 / 0.201 | | | flow | met |
| Drain within 0.2 V of ground, share of the cycle | at least 0.25 | 0 | ss_105C_1v71 | 0.31 | vco, schematic | missed |
| Least gate gain G | at least 2 | 0.74 | ff_n40C_1v89 | 0.90 | vco, schematic | missed |
| Even mode over 2·f0, band nearest 4 GHz | 0.90 to 1.10 | 1.035 | ff_n40C_1v89 | 0.979 | vco, schematic | met |
| Even mode over 2·f0, every band | 0.85 to 1.15 | 0.962 to 1.069 | ss / ff | | vco, schematic | met |
| Drain second harmonic, dual over fallback | at least 2 | 1.15 | ff_n40C_1v89 | 1.41 | vco, schematic | missed |
| Peak voltage over rating, thick / thin oxide | at most 1 | 0.50 / 0.91 | ff_n40C_1v89 | 0.39 / 0.82 | vco, schematic | met |
| Detector reset pulse (ps) | 150 to 250 | 152 / 244 | ff / ss | | model bench, schematic | met |
| Pump mismatch, proportional / integral (%) | at most 5 | 2.89 / 3.64 | ss / ff | 2.43 / 3.25 | model bench, schematic | met |
| Mean phase error in lock (ps) | at most 12 | 5.18 | ss_105C_1v71 | 1.07 | loop, schematic | met |
| Transistor run: count error, correction of a 250 ps step (%) | 0, at least 10 | 0, 76.1 | ff_n40C_1v89 | 87.8 | loop, schematic | met |

signoff/pll.toml met 42 of its 45 spec items. The three missed are the
oscillator's clipping, gate gain and second-harmonic rows, which three
recorded attempts show out of reach with Q 10 coils, 8 mA and the tuning
gains the loop needs (doc/failures.rst section 8); they stand in
signoff/pending with their out_of_reach records. The drawn bank
(signoff/bank.toml) passed DRC, LVS and its row, bit 3 over bit 0 at 9.09
to 9.10 against 7 to 9.7, in 21,558 µm². The control logic routes in 2,286
cells and 18,388 µm² of standard cells on a 38,134 µm² die (flow bench).

### 1.1 CPU time

The run above held 6 of the machine's 8 cores (`taskset`) while a second
fresh-clone run held the other 2, so the machine was fully loaded
throughout. It took 2871 s (48 minutes) of wall time and 14,231
CPU-seconds. Under that load every bench read more CPU than in the
unloaded run of commit 83afda4: the vco bench 767 s a corner against 519,
vco_noise 466 against 344, model 1137 against 902, loop 1372 at tt against
1259, the divider's 20 samples 763 against 690; the flow bench took 477 s.
The faults of signoff/pll.toml took 717 s of wall time against 1028 s,
since the bank fault now runs in signoff/bank.toml on the bank bench alone
(doc/failures.rst 9.7).

A last fresh-clone run of commit d0266ef, which changes only the datasheet
tables' generator, ran alone on all 8 cores (nproc 8) with the same figures
to the last digit: 2504 s (42 minutes) of wall time and 14,145
CPU-seconds (236 CPU-minutes, 3.9 CPU-hours). Its benches read 640 s a
corner for vco, 380 for vco_noise, 1070 for model, 1509 for loop at tt, 767
for the divider and 540 for the flow. The divider bench, unchanged since
83afda4, read 11% more than then, so part of the rise is the machine. That
is above the 2.5 CPU-hours and 30 minutes that CI aims at
(signoff/pending).

The second run, a fresh clone of the same commit held to 2 cores
(`taskset -c 0,1`, so that every pool was sized for 2), was green in
7019 s (117 minutes) of wall time and 12,522 CPU-seconds, within the 120
minutes allowed on 2 cores. For its first 48 minutes the other 6 cores ran
the run above, which slowed it as it did that run. Both runs gave the same
figures to the last digit.

### 1.2 Runs outside CI

`make crossings` runs the shortest bench of each block at four crossings
of the specification's ranges (doc/corners.rst; the vco bench on the
extracted bank, the others on the schematic). On the final cells every
range and overlap row holds at the crossings except the top of the range
with fast devices, high passives and cold (4.020 GHz against 4.10), the
tank current follows the bias resistor from 5.3 to 12.1 mA, and the
detector's reset pulse reaches 264 ps at ss and −40 °C. The pump match and
the bias start-up hold at every crossing. These stand in signoff/pending.

`make loop-whole` runs the whole transistor loop from a 1 ns reference
step for 2.3 µs at each corner. Its last run, on commit 51a4817 before the
bank was drawn, settled to a mean phase error of 0.6 to 7.8 ps with a
model error of 9.6 to 11.7% over the whole step response (schematic with
the bank's schematic). It has not been run on the extracted bank or on the
pump and bias cells of this revision.

### 1.3 Plots

`make plots` (tools/plots.py) draws doc/plots from a run folder; the
committed ones come from the run above at tt_27C_1v80, and the bank's
picture from its layout: tuning_curves.png (vco bench), vco_waveforms.png
(drains and gates in both modes, vco bench), phase_noise.png (by source,
vco_noise bench, estimate), lock_transient.png (loop bench and loop model)
and bank_layout.png (layout/bank.tcl, rendered with KLayout's Python
module).

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on these
machines (`signoff help`). It judges the project against the specification's
limits in `signoff/pll.limits.toml`, a copy of the locked limits, through the
configuration `signoff/pll.toml`, and the drawn bank alone through
`signoff/bank.toml` (kind analog: DRC, LVS, capacitance extraction, the
bank bench and two faults). Only a run whose last line is `SIGNOFF PASS` is
signed off, and only such a run may be released. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, the one list of unmet
figures and unbuilt parts, which CI prints. In the CI run above,
signoff/bank.toml ended SIGNOFF PASS with both of its faults caught, and
signoff/pll.toml ended SIGNOFF OPEN with its two faults caught. The project
as a whole is not signed off.

## 3. Building and testing

The test command is

    make test

which builds the kit cells with junction estimates (`build/kit/`), the loop
model, and runs the unit tests of the project's own measurements and of the
model. `.ci/run` installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, prints the open items
and the CPU time of the run. `make sim BENCH=vco CORNER=ss_105C_1v71` runs
one bench at one corner. `make loop-whole` and `make crossings` run the
longer sweeps of section 1.2. `make layout` draws the bank into
build/bank, `make flow` runs the control logic through the stock OpenROAD
flow into build/flow, and `make bank-shift` writes doc/bank_shift.rst.
`make plots` draws doc/plots, and `make datasheet RUN="..."` writes the
datasheet's generated tables (doc/performance.rst, doc/area.rst), from the
last signoff run.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vco.sp and pll_top.sp are the levels above the leaves |
| rtl/ | pll_ctrl.sv, the control logic |
| model/ | the C++ loop model around the Verilated logic, and its tests |
| benches/ | command benches (vco.py, vco_noise.py, divider.py, loop.py for model and loop, spur.py, logic.py, flow.py), the deck runner, the phase measurement, and the configurations of the longer sweeps |
| benches/behavioural/ | behavioural oscillator and divider for the settling run of the two-run form |
| benches/*.sp | block characterisation decks (bias, detector and pumps) |
| tests/ | unit tests of the measurements (`make test`); cases/ holds the logic cases, faults/ the planted test bugs |
| layout/ | bank.tcl, the Magic script of the drawn bank (its .mag and GDS go to build/bank) |
| flow/ | pll_ctrl.sh, the stock OpenROAD flow of the control logic, with its settings, constraints and two hooks |
| tools/ | kit-cell generator, the plot scripts, the band-shift table and the datasheet tables |
| doc/ | datasheet, register map, design review, corner crossings, design failures, plots |
| signoff/ | configuration, locked limits and open items |
