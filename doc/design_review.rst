.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and their cover
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was shown by a failing case
worked through the plan's own numbers. The table gives the fix taken into the
architecture and the test or run that covers it. "Pending" means that the
covering part is not built yet, and the matching row stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A four-window binary search ends up to one band step plus one count
       above the target, beyond a ±50 MHz integral span, so vtune_i rails for
       a fifth of the band alignments.
     - critical
     - A fifth window measures the neighbour band and the nearer is kept; the
       integral span is at least 125 MHz per band.
     - Pending (logic bench, model lock at every corner). The vco bench
       prints k_vi and the span per band.
   * - DR-2
     - A 3 mA tank on a 1.8 V centre tap cannot clip, and a voltage-fed
       centre tap overstresses every device.
     - critical
     - Current-fed Lp centre tap near 8 mA, nfet_g5v0d10v5 pair, thin-oxide
       parts behind MIM dividers.
     - vco bench: peak terminal voltage of each device class against its
       rating; the power row of the loop bench.
   * - DR-3
     - A bank on the drain tank alone tunes weakly and moves the gate gain
       from 2.6 to 5.0 across corners.
     - critical
     - Bank units split between drain and gate tanks in the ratio of Cp to
       Cs.
     - vco bench: range and overlap rows in both modes, G and the even-mode
       resonance against 2·f0 per band.
   * - DR-4
     - The gain trim resolves only about ±9% and the varactor chord gain is
       1.3 to 1.9 times its local gain.
     - major
     - Proportional varactor linearised over vcm ± 0.4 V, trim steps of
       ±0.4 V, 6-bit Kp.
     - vco bench: chord and local k_vp at vcm. Bandwidth rows pending (model).
   * - DR-5
     - Peaking exceeds 1.5 dB at ff when the R·C corners move the zero and
       the pole.
     - major
     - Zero at fc/20 and third pole at 8·fc.
     - Pending (peaking rows of the model at every corner).
   * - DR-6
     - Ki = round(Kp/2) overflows a 4-bit Ki at a legal Kp and leaves a
       type-I loop.
     - major
     - Kp 6 bits, Ki 5 bits, Ki = min(31, (Kp+1)/2), cal_fail below
       Δn = n0/4.
     - Pending (logic bench cases at Kp 8, 62, 63 and Δn = 0). The pumps
       carry 6-bit and 5-bit codes.
   * - DR-7
     - A 64-cycle count cannot see a loop held by a 110 ps static error or
       slipping at 2 MHz.
     - major
     - Phase-window sampler in the pfd (late, early, about ±100 ps), lock
       after 32 clean cycles, ACQUIRE timeout, cal_fail at ±5 counts.
     - The pfd carries the sampler. Logic cases pending.
   * - DR-8
     - The whole transistor loop costs more than 30 minutes a corner.
     - major
     - The loop bench measures only what its comparison needs; its CPU time
       is recorded at every corner.
     - Loop bench figure cpu_s at every corner, recorded in README.md.
   * - DR-9
     - The range and lock rows are judged on the schematic bank, so a drawn
       bank whose wiring lowers the top band below 4.10 GHz would pass.
     - major
     - The vco, model and loop benches take the extracted bank once it is
       drawn, and fail if its netlist is missing.
     - Pending (the bank is not drawn yet).
   * - DR-10
     - Fallback mode could ship without ever locking on transistors, because
       one dual-tank run per corner serves every lock row.
     - major
     - At tt the loop bench runs the transistor loop in both modes and
       reports the larger phase error and drift; power comes from the
       dual-tank run.
     - Loop bench at tt_27C_1v80 (figures dual_* and fallback_*).
