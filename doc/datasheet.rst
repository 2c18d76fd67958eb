.. ----------------------------------------------------------------------------
.. datasheet.rst        iritankpll datasheet
.. ----------------------------------------------------------------------------

iritankpll datasheet
====================

1. Description
--------------

iritankpll is a 4.000 GHz integer-N charge-pump PLL for the clock and strobe
timing of a 4 Gb/s-per-pin DRAM interface PHY on SKY130. A 125 MHz reference
locks a dual-tank LC oscillator through a divide-by-32, and a CML
master-slave divider delivers 2 GHz I, IB, Q and QB phases into the PHY
clock tree. The oscillator's floating drain capacitor Cp gives a second
resonance at twice the oscillation frequency, which is meant to shape the
drain waveform towards hard clipping, as in the reference paper on the
dual-tank hard-clipping LC VCO (section II). A conventional-tank fallback
mode, selected by register, grounds the midpoint of Cp and leaves the drain
coil's centre-tap capacitor floating, which moves the even-mode resonance
well above twice the oscillation frequency.

Separate proportional and integral charge pumps drive separate varactors,
so the proportional path needs no large series capacitor. The control logic
(rtl/pll_ctrl.sv, 62.5 MHz) powers the bias up, searches the 16 bands with a
frequency counter, trims the proportional gain from the measured oscillator
gain, watches lock and holds the registers.

The block diagram below shows the signal path.

.. code-block:: text

    ref 125M -> pfd (late, early) -+-> cp_prop -> R_p to vcm --------> vtune_p -+
                                   +-> cp_int --> C_i ----------------> vtune_i -+
                                                                                 v
                      band[3:0], mode ------------> vco (coil_p, coil_s, vco_core, bank)
                                                                                 | d1, d2
    fbi, fbq <- div4 <- div_tspc <- div_tspc <- cml2cmos <- div_cml <-------------+
    125 MHz     500 MHz  1 GHz       2 GHz                  | I, IB, Q, QB
                                                   4 x cml2cmos -> ctree_stage
    pll_ctrl (clk_ref / 2): sequencer, band search, gain trim, lock detect, registers

2. Pins
-------

The analog top level (cells/pll_top.sp) has the pins below. Codes are static
CMOS levels driven by the control logic, whose own ports are listed in
section 4.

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
     - proportional pump in 5.53 µA units, integral pump in 1.11 µA units (tt)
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

3. Operating conditions
-----------------------

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - −40
     - 27
     - 105
     - °C
   * - Reference frequency
     -
     - 125.000
     -
     - MHz
   * - Reference edge, 10 to 90%, at the reference buffer's input
     -
     - 50
     -
     - ps
   * - Output frequency, oscillator / delivered phases
     -
     - 4.000 / 2.000
     -
     - GHz

The reference is modelled as a pulse source behind 50 Ω and a kit
clkbuf_2. The jitter figures assume a reference phase noise of
−130 dBc/Hz at 10 kHz, falling at 20 dB per decade to a floor of
−160 dBc/Hz.

Every figure is given at the three sign-off corners below, with the kit's
transistor, resistor and capacitor corners. Four further crossings of these
ranges were run outside CI (doc/corners.rst).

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

4. Control logic and registers
------------------------------

.. include:: registers.rst

5. Application notes
--------------------

5.1 Start-up
~~~~~~~~~~~~

Apply vdd and a running reference. Hold rst_n low for at least 0.2 ms after
vdd is settled, so that the varactor gate bias filters of the oscillator
settle, then release rst_n. These filters charge from vdd whether en is high
or low. If reset is released sooner, the band search runs while the
oscillator is still drifting, so the loop loses lock and recalibrates, and
the lock time from reset is not met.

The enable bit resets to 1, so the sequencer leaves IDLE at once: BIAS holds
the pumps off and the divider in reset for 0.256 µs while the bias settles,
SEARCH finds the band in 5.6 µs, TRIM sets Kp and Ki in 2.35 µs, and ACQUIRE
releases the filter presets. The loop model, which starts with the filters
settled, locks 9.1 to 9.9 µs after the release of rst_n at every corner in
both modes (section 6.3). The phases run during calibration, but
their frequency is off by up to one band (about 44 MHz at the oscillator),
so the PHY must gate its clock tree until lock (register 0x4 bit 0, or the
lock output) is set.

5.2 Register writes
~~~~~~~~~~~~~~~~~~~

Registers are written on the rising edge of clk_ref while reg_we is high.
The usual writes are listed below.

.. list-table::
   :header-rows: 1

   * - Action
     - Write
     - Effect
   * - Select fallback mode
     - 0x0 ← 0x07
     - enable, fallback, auto_relock; calibration restarts from BIAS
   * - Return to dual-tank mode
     - 0x0 ← 0x05
     - calibration restarts from BIAS
   * - Power down
     - 0x0 ← 0x00
     - the sequencer returns to IDLE with the bias off
   * - Recalibrate
     - 0x0 ← 0x0D
     - start bit with enable and auto_relock kept
   * - Fix the band
     - 0x1 ← 0x80 + band
     - the band drives the bank at once and later calibrations skip the search
   * - Fix the loop gain
     - 0x2 ← 0x80 + Kp, 0x3 ← 0x80 + Ki
     - later calibrations skip the trim

A fixed band or gain is meant for characterisation. The trim follows the
oscillator gain over corners, and a fixed Kp gives up that correction.

5.3 Loss of lock and calibration failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In LOCKED, lock falls when 4 of the last 32 logic cycles carry a late or
early flag, or when a 64-cycle frequency window reads outside 256 ± 4.
loss_of_lock is then set and held. With auto_relock set, the sequencer
recalibrates from BIAS, which takes the same 10 µs as a start, and the PHY
must hold traffic until lock returns. Writing clear_loss (0x0 bit 4) clears
the flag. count_error (register 0x5) and state (register 0x4) show where a
calibration stopped.

cal_fail is set, and the loop is held closed on its last codes in HOLD,
when no band reads within 512 ± 5, the proportional trim reads a gain step
below n0/4, Kp leaves 8 to 63, or ACQUIRE runs 4 µs without lock. HOLD never
retries by itself. The PHY should then check the reference, recalibrate
once with the start bit, and, if calibration fails again, try fallback
mode.

6. Performance
--------------

Each figure below names the bench that measured it. "Schematic" means the
hand-written cells simulated with junction areas and, in the undrawn
blocks, estimated wire loads, with the drawn bank simulated from its
capacitance extraction. "Loop model" means model/ fed with figures that the
same bench measured on that schematic at the corner. Phase noise and
random jitter are estimates from device noise and simulated sensitivities.

.. include:: performance.rst

The plots below come from the same run at tt_27C_1v80 (`make plots`).

.. figure:: plots/tuning_curves.png

   Tuning curves of the 16 bands in both modes (vco bench, schematic with
   the extracted bank).

.. figure:: plots/vco_waveforms.png

   One cycle of the drains and gates in both modes, band nearest 4 GHz
   (vco bench, schematic with the extracted bank).

.. figure:: plots/phase_noise.png

   Phase noise at 1 MHz offset by source in both modes (model bench, its
   noise stage, estimate).

The oscillator's flicker corner, where its 1/f³ phase noise meets the 1/f²
part, reads 27, 28 and 50 kHz in dual-tank mode and 32, 54 and 12 kHz in fallback at tt_27C_1v80, ss_105C_1v71 and ff_n40C_1v89 (model bench, noise stage, estimate). Nearly all of
it is the pair's flicker, which reaches the phase through the cycle mean of
the drain ISF weighted by the pair's flicker at each phase. That mean is a
difference of terms. The fundamental term is partly cancelled by the second
harmonic's and by the tank current's path through the centre tap. The even
mode at 2·f0 raises the drain ISF's second harmonic, which cancels more, but
it also lowers the tank current's frequency gain (1.17 against 3.17 GHz/A at tt_27C_1v80), so the centre tap
cancels less. With the pair conducting,
the drain common-mode impedance at 2·f0 peaks at only 37 Ω, so the even mode
cannot remove the fundamental term, and the two modes end within a factor
of about two of each other, in either order from corner to corner. A change
of 3% in the drain ISF moves the corner by up to a factor of two, so it is
known to about that (doc/failures.rst 6.24).

.. figure:: plots/lock_transient.png

   Settling run and the ten-cycle transistor run with the loop model from
   the same start, in both modes (loop bench and loop model).

7. Blocks
---------

The blocks below make up the top level.

.. list-table::
   :header-rows: 1

   * - Block
     - Topology
     - Bench
   * - bias
     - beta multiplier with start-up, V/R pump reference, V/R tank reference
       feeding the tank source and the gate-bias replica, each with a 2 MΩ
       filter and settle switch, preset ladders
     - model bench (start-up, presets)
   * - pfd
     - NAND tri-state with reset delay, late and early samplers
     - model bench (reset pulse, offset, window)
   * - cp_prop, cp_int
     - current steering with aligned complementary drivers and a
       folded-cascode dump buffer, 6-bit and 5-bit codes
     - model bench (pump tables, mismatch, noise)
   * - lpf
     - R_p to vcm with the varactor load as C_p, C_i, preset transmission
       gates
     - model bench (filter, presets)
   * - vco
     - dual-tank core: nfet_g5v0d10v5 pair (W 200 µm) at 10 mA, drain coil
       1.85 nH and gate coil 1.17 nH a side of differential Q 10, floating Cp,
       4-bit bank and Cp mode switch in nfet_g5v0d10v5 (drawn, section 7.2),
       a drain centre-tap switch that removes the even mode in fallback,
       thin-oxide varactors on the gates behind MIM dividers
     - vco bench, and the model bench's noise stage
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
     - logic bench (Icarus and Verilator) and flow bench (OpenROAD)

.. include:: area.rst

7.2 Drawn bank
~~~~~~~~~~~~~~

The bank (floating Cp, mode switch, 4-bit drain and gate banks, and the
inverters and resistors that bias each switch) is drawn in Magic by
layout/bank.tcl from the kit's device generators. It measures
169.7 × 124.8 µm, 21,177 µm² (extracted layout, signoff/bank.toml). The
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
layout, from `signoff run signoff/bank.toml` in the run named in section 6.
The bench drives d1/d2 differentially at 4 GHz in both modes, and in common
mode at 8 GHz with all bands off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Capacitance across d1/d2, all bands off (fF)
     - 203.5
     - 220.3
     - 186.9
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
     - 203.5
     - 220.3
     - 186.9
   * - Common-mode capacitance of each side at 8 GHz, dual / fallback (fF)
     - 266.4 / 284.3
     - 289.3 / 310.2
     - 243.4 / 258.2
   * - Common-mode conductance of each side at 8 GHz, dual (µS)
     - 152.2
     - 170.8
     - 137.0

The Cp mode switch leaves the differential load unchanged and adds 15 to
21 fF to each side in common mode. The even mode is removed in fallback by
the core's centre-tap switch, not by the bank: the drain common-mode
impedance at 2·f0 falls to 0.33 to 0.40 of its dual-tank value with no
common-mode peak within 0.85 to 1.15 of 2·f0 (vco bench, section 6).

Extraction lowers each band's frequency at tt as the table below gives
(vco bench at vtune_i = 0.9 V, bank schematic against its extraction,
`make bank-shift` at commit 291af88). Cp was re-sized for the drawn wiring
(doc/failures.rst 9.4).

.. include:: bank_shift.rst

8. Second PLL instance
----------------------

A PHY with a second clock domain (for example a separate write-strobe
clock) can place a second PLL beside the first. This is later work, and
nothing of it is built or simulated here. The two instances would share
the parts that carry no per-loop state and repeat the rest, as below.

.. list-table::
   :header-rows: 1

   * - Part
     - Shared or repeated
     - Reason
   * - Beta multiplier, CML tail and gate bias references
     - shared, with a mirror leg per instance
     - one reference current serves both, as the bias already fans out to
       several mirrors
   * - Pump reference (V/R loop with its R_p copy)
     - repeated
     - I·R_p must track each instance's own filter resistor within 3%
   * - Preset ladders
     - shared
     - static taps, each driving only preset switches
   * - Detector, pumps, filter, oscillator, dividers, buffers
     - repeated
     - the loop itself
   * - Control logic
     - repeated sequencer, shared register block
     - the register map gains an instance select bit in each address, and
       each sequencer keeps its own state, codes and status

Sharing would change the figures below, which a second instance must
measure again.

* Bias noise becomes common to both loops, and the bias already sets part
  of the phase noise (section 6.2); the shared mirror adds correlated
  jitter between the two clocks.
* Two oscillators near 4 GHz couple through the substrate and the supply.
  If both lock to the same reference, their pulling is static; if not,
  their difference frequency appears as spurs. The coils need spacing and
  guard rings that this single-instance layout does not plan for.
* The bias start-up and the power-up of the second instance must not move
  the first: the shared reference sees a load step when the second
  instance's mirrors turn on.
* Supply power roughly doubles (section 6.6), less the shared bias core.

9. Known limitations
--------------------

signoff/pending lists each figure below that misses its limit, with the
run that measured it. Figures come from the run named in section 6 unless
stated.

* The oscillator does not clip hard. With coils of differential Q 10 and
  10 mA of tank current, the drain is within 0.2 V of ground with its
  device in triode for 0 (ss_105C_1v71) to 0.22 (ff_n40C_1v89) of the
  cycle against 0.25, and the least gate gain G is 0.58 to 0.75 against 2
  (vco bench). Three recorded attempts (doc/attempts/) show the rows out
  of reach inside the power limit. The filtered varactor bias of this
  revision lowered the swing further (doc/failures.rst 2.21). The even mode
  sits at 1.02 to 1.08 of 2·f0 in dual-tank mode, the drain second
  harmonic is 2.42 to 2.88 times that of fallback, and every device stays
  within its voltage rating.
* Since the drain does not clip, the dual-tank mode's phase-noise advantage
  over fallback is 0.30 dB (ss_105C_1v71) to 1.45 dB (ff_n40C_1v89), against the 3 dB stretch goal (model bench,
  noise stage, estimate).
* The tuning path (varactor gate bias, bias ladder and well feeds) sums to
  −1.42 (ff_n40C_1v89) to +2.38 dB (ss_105C_1v71) in dual-tank mode and −1.33 to +2.56 dB in fallback, a negative figure meaning above the core, under the core's sources at 1 MHz, against an aim of 3 dB under at
  every corner and mode (model bench, noise stage, estimate). What remains is the varactor gate bias resistors, and halving
  them again would cost more drain swing (doc/failures.rst 2.21).
* No C_p is drawn, since the proportional varactors alone load vtune_p with
  0.65 to 1.11 pF (loop bench, ss to ff), more than the 0.58 pF that the
  plan's pole needs. The third pole therefore sits at 5.6 to 6.9 times the crossover
  against the planned 8 times, and the phase margin is 70 to 73° (model
  bench). Bandwidth and peaking meet their limits (section 6).
* The proportional varactor's chord gain over vcm ± 0.4 V reads 10.1 to 14.3%
  under its gain at vcm (vco bench). The pump reference is scaled by 0.885
  so that the trim works on the local gain, and row vco_kvp_trim holds the
  remaining error within ±5%.
* The mean phase error of the settled loop in lock at ss_105C_1v71 is
  17.4 ps against the 12 ps of row phase_offset (loop bench). The settling
  run now starts within a few millivolts of the settled tuning voltages;
  the 11.5 ps that it read before came from a loop that had not settled
  (doc/failures.rst 10.22). The offset is the integral pump's charge
  balance in lock (doc/failures.rst 4.19).
* Supply power at ff_n40C_1v89 is 36.6 mW, above the 36 mW that the
  specification sets at tt, because the tank current follows vdd/R and
  reads 11.5 mA there (loop bench).
* The gate coil is 1.17 nH and the drain coil 1.85 nH a side, chosen from
  the gate's capacitance budget, the even-mode alignment and the range at
  the crossings.
* The trim's nominal count step n0 is 25, and its count difference is 16
  to 18 at the sign-off corners, under the 20 that the plan sets for a
  lower k_vp (section 4).
* At the crossings of the ranges (doc/corners.rst, make crossings on commit
  fe8cce2) the ranges, the tank current and start-up hold, and the
  detector's reset pulse reaches 264 ps at ss_n40C_1v71 against 250.
* A fresh-clone CI run of 8e0be7f on 8 cores spent 23,574 CPU-seconds in
  its vco, model, loop and divider benches on a day when the machine ran
  slow, about 12,700 in the units of the review's run, against the 11,000
  that a 2-core landing allows (README section 1.2).
