.. ----------------------------------------------------------------------------
.. hard_clipping_1.rst  Clipping and gate gain, attempt 1: drain integral varactor
.. ----------------------------------------------------------------------------

Attempt 1: integral varactor on the drains
==========================================

Rows: vco_clipping (drain within 0.2 V of ground for at least 0.25 of the
cycle) and vco_gate_gain (least gate gain G at least 2).

Cells changed
   cells/vco_core.sp: forty cap_var_lvt integral units moved from the gates
   to the drains, each drain behind 250 fF of MIM, the gate coil raised to
   Ls 2.97 nH and the pair narrowed to W 100 µm. Tank current 8 mA.

Run
   vco bench at tt_27C_1v80, ss_105C_1v71 and ff_n40C_1v89, schematic bank
   and coils of differential Q 12 (the coils were re-sized to Q 10 later),
   on the cells of commit 5b2282e; recorded in commit bda5bc1.

Figures
   G 1.93 to 2.03. The integral gain fell to 25 MHz/V against the 125 MHz/V
   that the loop needs, band 15 swung only 0.25 V, and the tail was starved
   to 6.9 mA. The drain did not reach the clipping share.

Outcome
   Not kept. Five times the drain varactor would have met the integral gain
   and lowered the tank Q further.
