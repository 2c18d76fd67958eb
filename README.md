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
 ref 125M ─► pfd (late, early) ─┬─► cp_prop ─► R_p to vcm ───────► vtune_p ─┐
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
the CI run of 2026-12-25, `.ci/run` on a fresh clone of commit 8e0be7f alone on 8 cores, which ran `signoff run signoff/bank.toml` and `signoff run
signoff/pll.toml` with every bench at its corners. "Schematic" means the
hand-written cells simulated with junction areas and, in the undrawn
blocks, estimated wire loads; the drawn bank is simulated from its
capacitance extraction in every bench that holds it, and every oscillator
deck carries the divider with its six buffers as the top level places
them. "Model" means the loop model fed with figures measured on that
schematic at the corner; the model bench also holds the corner's one noise
measurement (its noise stage) and the transistor ripple of the reference
spur. Phase noise and jitter are estimates. doc/datasheet.rst (section 6)
gives every figure at each corner and mode, in tables that
tools/datasheet.py wrote from the same run.

The table below is the specification as signoff judged it, copied from
build/signoff/pll/spec/table.md of that run: the worst value over the
corners, where it fell, and the least and greatest values.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band, dual-tank mode | at most 3.9 | 3.7426 | GHz | ff_n40C_1v89 | 3.5463 | 3.7426 | met on the schematic |
| Highest frequency of the highest band, dual-tank mode | at least 4.1 | 4.3213 | GHz | tt_27C_1v80 | 4.3213 | 4.3246 | met on the schematic |
| Least overlap of adjacent bands, dual-tank mode | at least 10 | 91.508 | MHz | ff_n40C_1v89 | 91.508 | 124.73 | met on the schematic |
| Lowest frequency of the lowest band, fallback mode | at most 3.9 | 3.7371 | GHz | ff_n40C_1v89 | 3.5464 | 3.7371 | met on the schematic |
| Highest frequency of the highest band, fallback mode | at least 4.1 | 4.3363 | GHz | ss_105C_1v71 | 4.3363 | 4.3567 | met on the schematic |
| Least overlap of adjacent bands, fallback mode | at least 10 | 106.57 | MHz | ff_n40C_1v89 | 106.57 | 131.92 | met on the schematic |
| Oscillator phase noise at 1 MHz offset, dual-tank mode (estimate) | at most -108 | -117.5 | dBc/Hz | ss_105C_1v71 | -122.71 | -117.5 | met on the schematic |
| Fallback minus dual-tank phase noise at 1 MHz offset (estimate) | at least 3 | 0.30366 | dB | ss_105C_1v71 | 0.30366 | 1.4524 | missed on the schematic (stretch) |
| Integrated random jitter 10 kHz to 62.5 MHz, dual-tank mode (model estimate) | at most 1.5 | 0.62941 | ps | ss_105C_1v71 | 0.39516 | 0.62941 | met on the schematic |
| Integrated random jitter 10 kHz to 62.5 MHz, fallback mode (model estimate) | at most 2 | 0.63375 | ps | ss_105C_1v71 | 0.42817 | 0.63375 | met on the schematic (stretch) |
| Closed-loop bandwidth after trim, dual-tank mode (model) | at least 3, at most 5 | 3.4853 | MHz | ff_n40C_1v89 | 3.4853 | 3.5594 | met on the schematic |
| Closed-loop bandwidth after trim, fallback mode (model) | at least 3, at most 5 | 3.5429 | MHz | tt_27C_1v80 | 3.5429 | 3.7642 | met on the schematic |
| Closed-loop peaking after trim, dual-tank mode (model) | at most 1.5 | 0.91032 | dB | ff_n40C_1v89 | 0.72964 | 0.91032 | met on the schematic |
| Closed-loop peaking after trim, fallback mode (model) | at most 1.5 | 0.94315 | dB | ff_n40C_1v89 | 0.72879 | 0.94315 | met on the schematic |
| Lock time from reset with band search and trim, dual-tank mode (model) | at most 12 | 9.448 | us | tt_27C_1v80 | 9.112 | 9.448 | met on the schematic |
| Lock time from reset with band search and trim, fallback mode (model) | at most 12 | 9.864 | us | ff_n40C_1v89 | 9.08 | 9.864 | met on the schematic |
| Reference spur, detector and pump bench with the oscillator gain | at most -40 | -55.307 | dBc | ss_105C_1v71 | -55.307 | -55.307 | met on the schematic |
| Untrimmed quadrature error of the delivered 2 GHz phases | at most 5 | 3.8378 | deg | tt_27C_1v80 sample 6 | 0.54653 | 3.8378 | met on the schematic |
| Largest detector phase error over the last 40 reference cycles, transistors | at most 50 | 10.459 | ps | tt_27C_1v80 | 10.459 | 10.459 | met on the schematic |
| Change of mean phase error between the last two 20-cycle windows, transistors | at most 5 | 0.12159 | ps | tt_27C_1v80 | 0.12159 | 0.12159 | met on the schematic |
| Largest detector phase error over the last 40 reference cycles, transistors | at most 50 | 18.729 | ps | ss_105C_1v71 | 3.6212 | 18.729 | met on the schematic |
| Change of mean phase error between the last two 20-cycle windows, transistors | at most 5 | 0.36869 | ps | ff_n40C_1v89 | 0.12159 | 0.36869 | met on the schematic |
| RMS difference of model and transistor phase-step responses | at most 20 | 16.556 | % | ss_105C_1v71 | 7.6457 | 16.556 | met on the schematic |
| Total power in lock, dual-tank mode, transistors | at most 36 | 30.462 | mW | tt_27C_1v80 | 30.462 | 30.462 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Cases run by the logic bench | at least 6 | 20 |  | tt_27C_1v80 | 20 | 20 | met |
| Output bits unknown after reset | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Detailed-route violations of the logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Share of the cycle with the drain within 0.2 V of ground and its device in triode, band nearest 4 GHz | at least 0.25 | 0 |  | ss_105C_1v71 | 0 | 0.22112 | missed on the schematic |
| Least gate gain over every band at both ends of the tuning range | at least 2 | 0.58154 |  | ff_n40C_1v89 | 0.58154 | 0.75142 | missed on the schematic |
| Even-mode resonance over twice the oscillation frequency, band nearest 4 GHz | at least 0.9, at most 1.1 | 1.0753 |  | ff_n40C_1v89 | 1.0187 | 1.0753 | met on the schematic |
| Lowest even-mode resonance over twice the oscillation frequency, every band | at least 0.85 | 0.96848 |  | ss_105C_1v71 | 0.96848 | 1.0307 | met on the schematic |
| Highest even-mode resonance over twice the oscillation frequency, every band | at most 1.15 | 1.1223 |  | ff_n40C_1v89 | 1.0853 | 1.1223 | met on the schematic |
| Drain second harmonic in dual-tank mode over that in fallback, same band and tuning | at least 2 | 2.4178 |  | ff_n40C_1v89 | 2.4178 | 2.8765 | met on the schematic |
| Drain common-mode impedance at 2·f0, fallback over dual-tank mode, dual-tank band nearest 4 GHz | at most 0.5 | 0.46849 |  | ff_n40C_1v89 | 0.36244 | 0.46849 | met on the schematic |
| Common-mode peaks within 0.85 to 1.15 of 2·f0 in fallback, dual-tank band nearest 4 GHz | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Common-mode peaks within 0.85 to 1.15 of f0, both modes, dual-tank band nearest 4 GHz | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Highest terminal voltage of a thick-oxide device over its 5.5 V rating, both modes | at most 1 | 0.56772 |  | ff_n40C_1v89 | 0.40701 | 0.56772 | met on the schematic |
| Highest terminal voltage of a thin-oxide device over the corner's vdd, both modes | at most 1 | 0.94199 |  | ff_n40C_1v89 | 0.82729 | 0.94199 | met on the schematic |
| Least integral gain over every band, both modes, 0.4 to 1.4 V of vtune_i | at least 110 | 124.95 |  | ff_n40C_1v89 | 124.95 | 157.99 | met on the schematic |
| Proportional chord over vcm +- 0.4 V against the local gain at vcm times the pump's chord ratio, worst mode | at most 5 | 2.8844 |  | tt_27C_1v80 | 0.89016 | 2.8844 | met on the schematic |
| Largest ISF fit residual over its rms, drain and gate kicks, both modes | at most 0.15 | 0.044658 |  | ff_n40C_1v89 | 0.02752 | 0.044658 | met on the schematic |
| Least half-charge over full-charge kick response, drain and gate, both modes | at least 0.85 | 0.90676 |  | tt_27C_1v80 | 0.90676 | 0.94579 | met on the schematic |
| Largest half-charge over full-charge kick response, drain and gate, both modes | at most 1.15 | 1.0794 |  | ff_n40C_1v89 | 1.0315 | 1.0794 | met on the schematic |
| Detector reset pulse, shortest allowed | at least 150 | 152.05 | ps | ff_n40C_1v89 | 152.05 | 243.63 | met on the schematic |
| Detector reset pulse, longest allowed | at most 250 | 243.63 | ps | ss_105C_1v71 | 152.05 | 243.63 | met on the schematic |
| Worst up/down mismatch of the proportional pump over 0.5 to 1.3 V | at most 5 | 3.039 | % | ss_105C_1v71 | 2.5705 | 3.039 | met on the schematic |
| Worst up/down mismatch of the integral pump over 0.3 to 1.5 V | at most 5 | 3.6837 | % | ff_n40C_1v89 | 3.2347 | 3.6837 | met on the schematic |
| Reference spur at every corner, transistor detector, pumps and filter with the oscillator's local gain | at most -40 | -53.068 | dBc | ff_n40C_1v89 | -55.307 | -53.068 | met on the schematic |
| Magnitude of the mean detector phase error in lock, settling run | at most 12 | 17.386 | ps | ss_105C_1v71 | 3.2111 | 17.386 | missed on the schematic |
| Feedback edges missing or extra against the ten reference edges, transistor run | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Share of the phase step removed in ten reference cycles, transistor run | at least 10 | 52.001 | % | tt_27C_1v80 | 52.001 | 72.486 | met on the schematic |

signoff/bank.toml ended SIGNOFF PASS with both of its faults caught.
signoff/pll.toml caught both of its faults (the pump fault on row
ref_spur) and ended SIGNOFF FAIL, its spec check 46 of 54 with an error
line: the flow bench had not finished within its 25-minute time-out under
the load of that run, so its five rows have no value in the table. The
flow's time-out is now 60 minutes and the logic bench's 40, which has not
been through a run (doc/failures.rst 10.34). The three rows missed are the
oscillator's clipping and gate-gain rows, which signoff notes as recorded
out of reach (three attempts in doc/attempts/ show that coils of Q 10
inside the power limit leave the drain short of a hard clip and the gate
gain below 1, doc/failures.rst section 8), and the mean phase error of the
settled loop in lock, 17.4 ps at ss_105C_1v71 against 12 ps. The settling
run now starts within a few millivolts of its settled voltages, and the
11.5 ps that it read before came from a loop that had not settled
(doc/failures.rst 10.22). All three stand in signoff/pending with the other
open items. The noise stage's ISF rows hold with margin (residual at most
0.045, half-kick ratios 0.91 to 1.08), the transistor reference spur reads
−55.3 to −53.1 dBc at the three corners, and the loop model's own spur,
printed beside it, lies 28 to 41 dB lower, because the model's charge per
cycle has no ripple shape.

### 1.1 Reproducing these figures

    make test
    make signoff

`make test` builds the kit cells with junction estimates and the loop
model, and runs the unit tests of the project's own measurements and of
the model. `make signoff` runs the main job: it draws the bank and runs
`signoff run` on every configuration in `signoff/` (signoff/bank.toml and
signoff/pll.toml), as CI does. `.ci/run` runs both after installing what
it uses, and prints the open items of signoff/pending and the run's CPU
time.

### 1.2 CPU time

The run above took 5,583 s (93 minutes) of wall time and 26,585
CPU-seconds (`time` of `.ci/run`, user and system; the spec check of
signoff/pll.toml 3,629 s, the faults' check 1,865 s), on a day when this machine ran slow: the same
oscillator ramp read 28.9 CPU-seconds alone and 47.9 seventeen minutes
later (doc/failures.rst 10.31). In CPU-seconds a corner at tt / ss / ff its
benches read: vco 2,069 / 1,823 / 2,069, model 3,420 / 3,469 / 3,341 (the
noise stage's kick runs about 630 a mode), loop 2,867 / 1,166 / 1,827, and
the divider 1,523 for its 20 samples at tt; the flow bench timed out. The
vco bench, whose decks this revision changed by under 10%, read 1.85 times
its CPU in the review's run of 2a62b90 (1,131 / 973 / 1,125), so in the
units of that run these benches come to about 12,700 CPU-seconds against
its 15,829, an estimate. The loop bench runs no deck of its own before its
settled staircase: its walk, block decks and staircase are the model
bench's, which the deck runner runs once for both (doc/failures.rst 10.29
to 10.33). A run held to 2 cores has not finished on this revision: one of
42555ea stopped on the model bench's former 40-minute time-out. The whole
run's CPU time stays above the 11,000 CPU-seconds that a 2-core landing
allows and the 9,000 aimed at (signoff/pending ci_cpu_time).

### 1.3 Runs outside CI

`make crossings` runs the shortest bench of each block at four crossings
of the specification's ranges (doc/corners.rst; the vco bench on the
extracted bank, the others on the schematic). Its last run, on commit
fe8cce2, found every range and overlap row held in both modes with at
least 40 MHz to spare beyond 3.90 to 4.10 GHz, the tank current within
−14.8% to +8.2% of tt, every band starting in both modes, and the pump
match and bias start-up held at every crossing. The detector's reset pulse
reached 264 ps at ss and −40 °C, which stands in signoff/pending.

`make loop-whole` runs the whole transistor loop from a 1 ns reference
step for 2.3 µs at each corner (schematic with the extracted bank). Its
last run, on commit fe8cce2 with the three corners side by side, settled
to a largest phase error over the last 40 cycles of 3.6 / 4.7 ps at tt
(dual / fallback), 11.5 ps at ss_105C_1v71 and 0.8 ps at ff_n40C_1v89,
with drift under 0.4 ps and a model error of 8.4 to 16.2% over the whole
step response. Every lock row held. The four transistor runs took 5,346
to 6,364 CPU-seconds each and the three corners 24,160 CPU-seconds in all.
Power in lock read 36.7 mW at ff_n40C_1v89, where the specification sets
no power limit.

`make noise-bands` runs the oscillator's noise stage in bands 0 and 15 in
both modes at the three corners (benches/noise_bands.toml, NOISE_BANDS
picks other bands). It has not been run on this revision of the noise
stage.

### 1.4 Plots

`make plots` (tools/plots.py) draws doc/plots from a run folder; the
committed ones come from the run above at tt_27C_1v80, and the bank's
picture from its layout: tuning_curves.png (vco bench), vco_waveforms.png
(drains and gates in both modes, vco bench), phase_noise.png (by source,
model bench's noise stage, estimate), lock_transient.png (loop bench and
loop model) and bank_layout.png (layout/bank.tcl, rendered with KLayout's Python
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
figures and unbuilt parts, which CI prints. In the CI run above, signoff/bank.toml ended SIGNOFF PASS, and signoff/pll.toml ended SIGNOFF FAIL on an error line from the flow bench's time-out, with both of its faults caught (section 1). The project as a
whole is not signed off.

## 3. Building and testing

The test command is

    make test

which builds the kit cells with junction estimates (`build/kit/`), the loop
model, and runs the unit tests of the project's own measurements and of the
model. `.ci/run` installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, prints the open items
and the CPU time of the run; `make signoff` runs the same sign-off alone.
`make sim BENCH=vco CORNER=ss_105C_1v71` runs one bench at one corner.
`make loop-whole`, `make crossings` and `make noise-bands` run the longer
sweeps of section 1.3. `make layout` draws the bank into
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
| benches/ | command benches (vco.py, divider.py, loop.py for model and loop, logic.py, flow.py), the modules below them (tuning.py: tuning fits, band walk and staircases; noise.py: the noise stage; blocks.py; ngspice.py, the deck runner; the phase measurement), vco_noise.py for `make noise-bands`, and the configurations of the longer sweeps |
| benches/behavioural/ | behavioural oscillator and divider for the settling run of the two-run form |
| benches/*.sp | block characterisation decks (bias, detector and pumps) |
| tests/ | unit tests of the measurements (`make test`); cases/ holds the logic cases, faults/ the planted test bugs |
| layout/ | bank.tcl, the Magic script of the drawn bank (its .mag and GDS go to build/bank) |
| flow/ | pll_ctrl.sh, the stock OpenROAD flow of the control logic, with its settings, constraints and two hooks |
| tools/ | kit-cell generator, the plot scripts, the band-shift table and the datasheet tables |
| doc/ | datasheet, register map, design review, corner crossings, design failures, plots |
| signoff/ | configuration, locked limits and open items |
