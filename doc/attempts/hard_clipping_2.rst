.. ----------------------------------------------------------------------------
.. hard_clipping_2.rst  Clipping and gate gain, attempt 2: low-loss switches
.. ----------------------------------------------------------------------------

Attempt 2: lower-loss bank switches
===================================

Rows: vco_clipping (drain within 0.2 V of ground for at least 0.25 of the
cycle) and vco_gate_gain (least gate gain G at least 2).

Cells changed
   cells/bank.sp: every band switch widened to a width over unit capacitance
   of 1.5 (on-state Q about 30 at 4 GHz), and the oscillator gate bias
   vg_osc raised to 1.33 V. Tank current 8 mA.

Run
   vco bench at tt_27C_1v80, ss_105C_1v71 and ff_n40C_1v89, schematic bank
   and coils of differential Q 12 (the coils were re-sized to Q 10 later),
   on the cells of commit 5b2282e; recorded in commit bda5bc1.

Figures
   G 1.35 to 1.57, proportional gain 160 MHz/V, integral gain 134 and
   120 MHz/V. The drain did not clip at any corner, and band 15 did not start
   at ss_105C_1v71, where the pair gave 8.9 mS of transconductance against
   about 16 mS needed.

Outcome
   Not kept.
