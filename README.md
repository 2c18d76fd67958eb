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

RESULTS_TABLE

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
