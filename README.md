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
the CI run of 2026-12-24, `.ci/run` on a fresh clone of commit fe8cce2
held to 4 cores beside make loop-whole, which ran `signoff run signoff/bank.toml` and `signoff
run signoff/pll.toml` with every bench at its corners. "Schematic" means
the hand-written cells simulated with junction areas and, in the undrawn
blocks, estimated wire loads; the drawn bank is simulated from its
capacitance extraction in every bench that holds it, and every oscillator
deck carries the divider with its six buffers as the top level places
them. "Model" means the loop model fed with figures measured on that
schematic at the corner. Phase noise and jitter are estimates.
doc/datasheet.rst (section 6) gives every figure at each corner and mode,
in tables that tools/datasheet.py wrote from the same run.

The table below is the specification as signoff judged it
(build/signoff/pll/spec/table.md of that run): the worst value over the
corners, where it fell, and the other extreme.

| Row | Limit | Worst | Where | Other extreme | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, dual / fallback (GHz) | at most 3.90 | 3.743 / 3.737 | ff_n40C_1v89 | 3.546 / 3.546 | vco, schematic | met |
| Highest frequency, dual / fallback (GHz) | at least 4.10 | 4.321 / 4.336 | tt / ss | 4.325 / 4.357 | vco, schematic | met |
| Least band overlap, dual / fallback (MHz) | at least 10 | 92 / 107 | ff_n40C_1v89 | 125 / 132 | vco, schematic | met |
| Phase noise at 1 MHz, dual (dBc/Hz) | at most −108 | −116.7 | ss_105C_1v71 | −119.2 | vco_noise, estimate | met |
| Phase-noise advantage of dual-tank (dB) | stretch: at least 3 | −1.33 | ff_n40C_1v89 | +0.03 | vco_noise, estimate | missed (stretch) |
| Random jitter, dual / fallback (ps rms) | at most 1.5 / 2 | 0.63 / 0.66 | ss_105C_1v71 | 0.40 / 0.43 | model, estimate | met |
| Bandwidth after trim, dual / fallback (MHz) | 3 to 5 | 3.43 / 3.35 | ff / ss | 3.56 / 3.70 | model | met |
| Peaking, dual / fallback (dB) | at most 1.5 | 0.93 / 0.97 | ff_n40C_1v89 | 0.72 / 0.74 | model | met |
| Lock time from reset, dual / fallback (µs) | at most 12 | 9.48 / 9.93 | tt / ff | 8.98 / 9.27 | model | met |
| Reference spur (dBc) | at most −40 | −55.3 | ss_105C_1v71 | | model | met |
| Quadrature error, 20 mismatch samples (°) | at most 5 | 3.84 | tt, sample 6 | 0.55 | divider, schematic | met |
| Phase error in lock, transistors (ps) | at most 50 | 13.69 | ss_105C_1v71 | 0.50 | loop, schematic | met |
| Drift in lock, transistors (ps) | at most 5 | 1.38 | ss_105C_1v71 | 0.47 | loop, schematic | met |
| Model against transistors, phase step (%) | at most 20 | 14.81 | ss_105C_1v71 | 8.00 | loop, schematic and model | met |
| Power in lock, dual, tt (mW) | at most 36 | 30.46 | tt_27C_1v80 | | loop, schematic | met |
| Logic bench failures, cases, unknown bits after reset | 0, at least 6, 0 | 0, 20, 0 | | | logic | met |
| Route violations of the logic | 0 | 0 | | | flow | met |
| Setup / hold slack, slow corner, 5% derate (ns) | at least 0 | 0.118 / 0.623 | | | flow | met |
| Setup / hold slack, fast corner, 5% derate (ns) | at least 0 | 2.880 / 0.201 | | | flow | met |
| Drain within 0.2 V of ground in triode, share of the cycle | at least 0.25 | 0 | ss_105C_1v71 | 0.221 | vco, schematic | missed, out of reach |
| Least gate gain G | at least 2 | 0.58 | ff_n40C_1v89 | 0.75 | vco, schematic | missed, out of reach |
| Even mode over 2·f0, band nearest 4 GHz | 0.90 to 1.10 | 1.075 | ff_n40C_1v89 | 1.019 | vco, schematic | met |
| Even mode over 2·f0, every band | 0.85 to 1.15 | 0.968 to 1.122 | ss / ff | | vco, schematic | met |
| Drain second harmonic, dual over fallback | at least 2 | 2.42 | ff_n40C_1v89 | 2.88 | vco, schematic | met |
| Drain common-mode impedance at 2·f0, fallback over dual | at most 0.5 | 0.47 | ff_n40C_1v89 | 0.36 | vco, schematic | met |
| Common-mode peaks near 2·f0 in fallback, near f0 in either mode | 0, 0 | 0, 0 | | | vco, schematic | met |
| Peak voltage over rating, thick / thin oxide | at most 1 | 0.57 / 0.94 | ff_n40C_1v89 | 0.41 / 0.83 | vco, schematic | met |
| Least integral gain, every band and mode (MHz/V) | at least 110 | 125 | ff_n40C_1v89 | 158 | vco, schematic | met |
| Trim error of the proportional chord, worst mode (%) | at most 5 | 3.11 | tt_27C_1v80 | 0.84 | vco, schematic | met |
| Detector reset pulse (ps) | 150 to 250 | 152 / 244 | ff / ss | | model bench, schematic | met |
| Pump mismatch, proportional / integral (%) | at most 5 | 3.04 / 3.68 | ss / ff | 2.57 / 3.23 | model bench, schematic | met |
| Reference spur at every corner (dBc) | at most −40 | −52.9 | ff_n40C_1v89 | −55.3 | spur, schematic | met |
| Mean phase error in lock (ps) | at most 12 | 11.50 | ss_105C_1v71 | 0.04 | loop, schematic | met |
| Transistor run: count error, correction of a 250 ps step (%) | 0, at least 10 | 0, 54.7 | tt_27C_1v80 | 69.6 | loop, schematic | met |

signoff/pll.toml met 49 of its 51 spec items (SIGNOFF OPEN). The two
missed are the oscillator's clipping and gate-gain rows, which signoff
notes as recorded out of reach: three attempts (doc/attempts/) show that
coils of Q 10 inside the power limit leave the drain short of a hard clip
and the gate gain below 1 (doc/failures.rst section 8). They stand in
signoff/pending with the other open items. In fallback the centre-tap
switch takes the drain common-mode impedance at 2·f0 to 0.36 to 0.47 of
its dual-tank value, and the drain second harmonic is 2.42 to 2.88 times
larger in dual-tank mode. The gate leads its driving drain by 19.7 to
23.2° in both modes (vco bench), above the 20° the design aims at at tt
and ss, since the halved varactor bias resistors load the gate tank
(doc/failures.rst 2.21). The tank current is 10.01 mA at tt and stays
within −13.4% to +14.4% of it at the sign-off corners. The tuning path
sums to 3.0 to 4.9 dB under the core's noise in dual-tank mode and 0.3 to
3.2 dB under in fallback (vco_noise, estimate). The drawn bank
(signoff/bank.toml, SIGNOFF PASS) passed DRC, LVS and its row, bit 3 over
bit 0 at 9.09 to 9.10 against 7 to 9.7, in 21,177 µm². The control logic
routes in 18,388 µm² of standard cells on a 38,134 µm² die (flow bench).

### 1.1 CPU time

The run above took 4164 s (69 minutes) of wall time and 14,490
CPU-seconds (4.0 CPU-hours, `time` of `.ci/run`, user and system), nproc 4,
while the three runs of make loop-whole held the other four cores of the
machine. Its benches read, in CPU-seconds a corner at tt / ss / ff: vco
827 / 703 / 820, vco_noise 706 / 617 / 718, model 906 / 935 / 937, spur
343 / 301 / 357, loop 1857 / 882 / 1150. On the cells before this revision
a fresh clone alone on 8 cores took 1997 to 2589 s (33 to 43 minutes) and
11,878 to 15,493 CPU-seconds, and a clone held to 2 cores took 6612 s (110
minutes), within the 120 minutes allowed. CPU time spreads by about 30%
between runs on this machine, more when other runs share it, and stays
above the 2.5 CPU-hours that CI aims at (signoff/pending ci_cpu_time).

### 1.2 Runs outside CI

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
| benches/ | command benches (vco.py, divider.py, loop.py for model and loop, logic.py, flow.py), the modules below them (tuning.py: tuning fits, band walk and staircases; noise.py: the noise stage; blocks.py; ngspice.py, the deck runner; the phase measurement), vco_noise.py for `make noise-bands`, and the configurations of the longer sweeps |
| benches/behavioural/ | behavioural oscillator and divider for the settling run of the two-run form |
| benches/*.sp | block characterisation decks (bias, detector and pumps) |
| tests/ | unit tests of the measurements (`make test`); cases/ holds the logic cases, faults/ the planted test bugs |
| layout/ | bank.tcl, the Magic script of the drawn bank (its .mag and GDS go to build/bank) |
| flow/ | pll_ctrl.sh, the stock OpenROAD flow of the control logic, with its settings, constraints and two hooks |
| tools/ | kit-cell generator, the plot scripts, the band-shift table and the datasheet tables |
| doc/ | datasheet, register map, design review, corner crossings, design failures, plots |
| signoff/ | configuration, locked limits and open items |
