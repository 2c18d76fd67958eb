.. ----------------------------------------------------------------------------
.. datasheet.rst        iritankpll datasheet
.. ----------------------------------------------------------------------------

iritankpll datasheet
====================

1. Description
--------------

iritankpll is a 4.000 GHz integer-N charge-pump PLL for the clock and strobe
timing of a 4 Gb/s-per-pin DRAM interface PHY on SKY130. A 125 MHz reference
locks a dual-tank hard-clipping LC oscillator through a divide-by-32, and a
CML master-slave divider delivers 2 GHz I, IB, Q and QB phases into the PHY
clock tree. The oscillator's floating drain capacitor gives a second
resonance at twice the oscillation frequency, which shapes the drain
waveform as in the reference paper on the dual-tank hard-clipping LC VCO
(section II). An NMOS switch at the capacitor midpoint removes that resonance
and gives a conventional-tank fallback mode selected by register.

2. Pins
-------

The top level (cells/pll_top.sp) has the pins below. Codes are static CMOS
levels from the control logic's registers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
     - Levels
   * - ref
     - input
     - 125 MHz reference, rising edges compared
     - 0 to vdd
   * - en
     - input
     - bias enable, high to run
     - 0 to vdd
   * - rst_div
     - input
     - asynchronous reset of the divide-by-four, high to reset
     - 0 to vdd
   * - band[3:0]
     - input
     - capacitance switched in; band 0 is the highest frequency
     - 0 to vdd
   * - mode
     - input
     - 0 dual-tank, 1 fallback
     - 0 to vdd
   * - kp[5:0], ki[4:0]
     - input
     - proportional pump in 6.25 µA units, integral pump in 1.25 µA units
     - 0 to vdd
   * - preset_p[1:0], preset_i[1:0]
     - input
     - filter presets: 00 released; vtune_p to vp_lo, vcm, vp_hi; vtune_i to v_lo, v_mid, v_hi
     - 0 to vdd
   * - clk_i, clk_ib, clk_q, clk_qb
     - output
     - 2 GHz phases at the far end of the first clock-tree stage
     - 0 to vdd
   * - fbi, fbq
     - output
     - 125 MHz feedback, fbq 90° after fbi, to the control logic's counter
     - 0 to vdd
   * - late, early
     - output
     - phase-window flags, feedback more than about 100 ps late or early
     - 0 to vdd
   * - vdd, vss
     - supply
     - 1.8 V ±5%
     -

3. Conditions
-------------

Every figure is given at the corners below, with the transistor, resistor
and capacitor corners of the kit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt_27C_1v80
     - tt
     - 1.80 V
     - 27 °C
     - nominal
   * - ss_105C_1v71
     - ss
     - 1.71 V
     - 105 °C
     - high
   * - ff_n40C_1v89
     - ff
     - 1.89 V
     - −40 °C
     - low

4. Performance
--------------

The figures at the three corners, each with the bench and the run that made
it and whether it comes from the schematic, the loop model or an estimate,
are tabulated in section 1 of README.md. The bank is drawn, and every
bench that holds it simulates its capacitance extraction (section 5.1); the
other blocks are schematic. The headline figures of that table are, in
dual-tank mode:

* range: the 16 bands cover the range with overlap in both modes at every
  corner (vco bench);
* phase noise at 1 MHz: under −108 dBc/Hz at every corner (vco_noise bench,
  estimate);
* loop bandwidth 4.2 to 4.4 MHz after trim, peaking under 1.0 dB, lock in
  under 10 µs from reset, random jitter well under 1.5 ps (model bench,
  loop model with block figures; jitter an estimate);
* lock held within 8 ps in the settling run and a 250 ps phase step
  corrected by 77 to 97% in ten reference cycles on the whole transistor
  deck (loop bench); the whole transistor loop from a 1 ns step settled
  to a mean phase error of 0.6 to 7.8 ps in 2.3 µs (make loop-whole, run
  before the bank was drawn, on its schematic);
* quadrature error under 5° over 20 mismatch samples (divider bench).

5. Blocks
---------

The blocks below make up the top level.

.. list-table::
   :header-rows: 1

   * - Block
     - Topology
     - Bench
   * - bias
     - beta multiplier with start-up, V/R pump reference, tank source with a
       2 MΩ filter and settle switch, preset ladder
     - model bench (start-up, presets)
   * - pfd
     - NAND tri-state with reset delay, late and early samplers
     - model bench (reset pulse, offset, window)
   * - cp_prop, cp_int
     - current steering with aligned complementary drivers and a
       folded-cascode dump buffer, 6-bit and 5-bit codes
     - model bench (pump tables, mismatch, noise)
   * - lpf
     - R_p and C_p to vcm, C_i, preset transmission gates
     - model bench (filter, presets)
   * - vco
     - dual-tank core: nfet_g5v0d10v5 pair (W 200 µm), drain coil 2 nH and
       gate coil 1.33 nH of Q 10, floating Cp (9.5 µm MIM a side), 4-bit
       bank and mode switch in nfet_g5v0d10v5 (drawn, section 5.1),
       thin-oxide varactors on the gates behind MIM dividers
     - vco and vco_noise benches
   * - div_cml
     - CML master-slave divide-by-two, I and Q
     - divider bench
   * - cml2cmos, ctree_stage
     - six buffers (four phases, feedback, dummy), four tree stages
     - divider bench
   * - div_tspc, div4
     - two TSPC stages, Johnson divide-by-four
     - divider bench
   * - pll_ctrl
     - synthesisable SystemVerilog: sequencer, binary band search, gain
       trim, lock and loss-of-lock detection, registers
     - logic bench (Icarus and Verilator, 20 cases and a reset test)

The loop bench reads the total supply power in lock on the whole
transistor deck; the per-block split of earlier revisions was not measured
again in this one.

5.1 Drawn bank
~~~~~~~~~~~~~~

The bank (floating Cp, mode switch, 4-bit drain and gate banks, and the
inverters and resistors that bias each switch) is drawn in Magic by
layout/bank.tcl from the kit's device generators. It measures
172.7 × 124.8 µm, 21,558 µm² (extracted layout, signoff/bank.toml). The
axis of symmetry runs through every switch: d1 and g1 lie above it and d2
and g2 are their mirror images below, so each unit loads both sides alike.
The units stand in binary order (mode, d0 to d3, g0 to g3), each with its
switch on the axis and its MIM arrays beyond it. The pins d1, d2, g1 and g2
are on metal5 at the tank buses, and band0 to band3, mode, vdd and vss on
metal4 at the right edge.

.. figure:: plots/bank_layout.png

   The drawn bank: switches on the axis, MIM arrays above and below, the
   bias resistors beside each unit, the inverters at the right end.

The table below gives the figures of the bank bench on the extracted
layout, from `signoff run signoff/bank.toml` in the CI run named in section
1 of README.md. The bench drives d1/d2 differentially at 4 GHz in both
modes, and in common mode at 8 GHz with all bands off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Capacitance across d1/d2, all bands off (fF)
     - 278.5
     - 304.5
     - 253.2
   * - Step of band bit 0 (fF)
     - 10.22
     - 12.39
     - 8.26
   * - Step of band bit 3 (fF)
     - 92.9
     - 112.6
     - 75.2
   * - Bit 3 over bit 0 (limit 7 to 9.7)
     - 9.09
     - 9.09
     - 9.10
   * - On-state Q of the largest unit
     - 15.5
     - 9.6
     - 25.0
   * - Capacitance across d1/d2, all bands off, fallback (fF)
     - 278.5
     - 304.5
     - 253.2
   * - Common-mode capacitance of each side at 8 GHz, dual / fallback (fF)
     - 290.7 / 412.6
     - 313.7 / 428.0
     - 267.4 / 382.8

The mode switch leaves the differential load unchanged and adds 114 to
122 fF to each side in common mode, which moves the even-mode resonance
by about 4% in fallback rather than removing it (section 7).

Extraction lowers each band's frequency at tt as the table below gives
(vco bench at vtune_i = 0.9 V, bank schematic against its extraction,
`make bank-shift` at commit 291af88); Cp was re-sized for the drawn wiring (doc/failures.rst
9.4).

.. include:: bank_shift.rst

6. Control logic
----------------

.. include:: registers.rst

7. Deviations from the plan
---------------------------

The points below depart from the plan, and signoff/pending lists each one
that misses a figure.

* The oscillator does not reach hard clipping. With coils of Q 10, 8 mA of
  tank current and tuning gains of about 200 MHz/V (proportional) and
  125 MHz/V or more (integral), the drain tank is 106 Ω a side against the
  plan's 185 Ω, the gate gain G is 0.73 to 0.90 against 2, the drain reaches
  within 0.2 V of ground for 0 to 0.32 of the cycle against 0.25, and the
  drain second harmonic is only 1.15 to 1.35 times larger in dual-tank mode
  than in fallback against 2 (vco bench, schematic with the extracted
  bank). Three attempts are recorded in doc/failures.rst, section 8. The
  even-mode resonance does sit at 0.96 to 1.07 times 2·f0 in dual-tank
  mode, and every device stays within its voltage rating.
* In fallback the grounded Cp midpoint moves the even-mode resonance only
  to 0.95 to 1.00 of 2·f0, against 0.99 to 1.04 in dual-tank mode (vco
  bench, band nearest 4 GHz, extracted bank), instead of removing it. Cp
  adds 114 to 122 fF a side in common mode (bank bench), a small part of
  the drain node's common-mode capacitance, and the gate tank's common
  mode also resonates near 2·f0 (doc/failures.rst 2.12).
* The gate coil is 1.33 nH and the drain coil 2 nH, chosen from the gate's
  capacitance budget (DR-13) and the even-mode alignment, not the plan's
  5 nH.
* Because the drain does not clip, the dual-tank mode's phase-noise
  advantage over fallback is −1.3 to +0.4 dB, against the 3 dB stretch
  goal (vco_noise bench, estimate, with the extracted bank).
* The trim's nominal count step n0 is 25, not 31, so that the trimmed
  bandwidth sits near the middle of 3 to 5 MHz (section 6).
* The pump reference settles in 0.266 µs at ss_105C_1v71 against the
  0.25 µs of the BIAS state. The pumps are off until ACQUIRE, several
  microseconds later, and the model's lock time takes the measured figure.
* At the crossings of the ranges, outside the sign-off corners, the lowest
  frequency misses 3.90 GHz by 4 MHz, one band started in a parasitic mode,
  and the tank current runs from 5.3 to 12.1 mA (doc/corners.rst).
