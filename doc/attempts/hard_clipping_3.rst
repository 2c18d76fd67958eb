.. ----------------------------------------------------------------------------
.. hard_clipping_3.rst  Clipping and gate gain, attempt 3: wider pair
.. ----------------------------------------------------------------------------

Attempt 3: wider pair
=====================

Rows: vco_clipping (drain within 0.2 V of ground for at least 0.25 of the
cycle) and vco_gate_gain (least gate gain G at least 2).

Cells changed
   cells/vco_core.sp: the cross-coupled pair widened from W 100 µm to
   W 200 µm, with the tank otherwise as in the core of commit 5b2282e. Tank
   current 8 mA.

Run
   vco bench at tt_27C_1v80, ss_105C_1v71 and ff_n40C_1v89, schematic bank
   and coils of differential Q 12 (the coils were re-sized to Q 10 later);
   recorded in commit bda5bc1.

Figures
   The drain clipped for 0.22 of the cycle in band 0 at tt_27C_1v80 and 0.28
   in band 15 at ff_n40C_1v89, with G 1.29 to 1.51, but the proportional gain
   fell to 111 MHz/V and the integral gain to 110 and 97 MHz/V against the
   200 and 125 MHz/V that the loop needs.

Outcome
   The wider pair was kept for start-up at ss_105C_1v71, and the tank was
   re-sized for the tuning gains, which brought G back near 1.
