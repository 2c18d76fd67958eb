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

The measured figures at the three corners, each with the bench that made it,
are tabulated in section 1 of README.md. All come from schematic simulation
with junction areas and estimated wire loads.

5. Blocks
---------

The blocks below make up the top level. Power is at tt_27C_1v80 from the
block decks named, schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Topology
     - Power
     - Deck
   * - bias
     - beta multiplier with start-up, V/R pump reference, tank source, preset ladder
     - 0.68 mW and the 8 mA tank current
     - benches/bias.sp
   * - pfd
     - NAND tri-state with reset delay, late and early samplers
     - 0.19 mW
     - benches/pfd_cp.sp
   * - cp_prop, cp_int
     - current steering with a held dump node, 6-bit and 5-bit codes
     - 0.46 and 0.08 mW
     - benches/pfd_cp.sp
   * - lpf
     - R_p and C_p to vcm, C_i, preset transmission gates
     - none
     - benches/cp_lpf.sp
   * - vco
     - dual-tank hard-clipping core, coils of Q 10, 4-bit bank with mode switch
     - 14.3 mW (7.93 mA)
     - vco bench
   * - div_cml
     - CML master-slave divide-by-two, I and Q
     - 3.3 mW
     - divider bench
   * - cml2cmos, ctree_stage
     - six buffers (four phases, feedback, dummy), four tree stages
     - 5.4 mW
     - divider bench
   * - div_tspc, div4
     - two TSPC stages, Johnson divide-by-four
     - 0.19 mW
     - divider bench

The loop bench of the CI run measures 24.8 mW in all at tt in dual-tank
mode, against the 36 mW limit.

6. Deviations from the plan
---------------------------

The oscillator departs from the first-cut plan, and signoff/pending lists
each point. The kit varactor has a Q of only 2 to 5 at 4 GHz in its
transition, so the varactors sit on the gates behind small series MIM
capacitors, and the gate gain G is 1.05 to 1.23 rather than 2.5. The gates
need about 1.2 V of bias to start (threshold plus 0.35 V). The even-mode
resonance sits at 1.12 to 1.30 times 2·f0 (vco bench, worst band), so the
dual-tank shaping is weak and both modes tune alike. The vco bench reads a
1.97 V peak across a thin-oxide device at ff_n40C_1v89 against its 1.89 V
rating.
