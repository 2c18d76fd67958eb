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
     - Logic bench case band_edge; model bench lock_time rows at every
       corner; the loop bench's lock point at every corner. The vco bench
       prints k_vi and the least span per band.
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
     - vco bench: chord and local k_vp at vcm. Model bench bandwidth rows
       after trim at every corner in both modes.
   * - DR-5
     - Peaking exceeds 1.5 dB at ff when the R·C corners move the zero and
       the pole.
     - major
     - Zero at fc/20 and third pole at 8·fc.
     - Model bench peaking rows at every corner in both modes.
   * - DR-6
     - Ki = round(Kp/2) overflows a 4-bit Ki at a legal Kp and leaves a
       type-I loop.
     - major
     - Kp 6 bits, Ki 5 bits, Ki = min(31, (Kp+1)/2), cal_fail below
       Δn = n0/4.
     - Logic bench cases kp_8, kp_62, kp_63 and dn_zero, and the logic
       fault logic_ki_wrap, which the kp_63 case catches.
   * - DR-7
     - A 64-cycle count cannot see a loop held by a 110 ps static error or
       slipping at 2 MHz.
     - major
     - Phase-window sampler in the pfd (late, early, about ±100 ps), lock
       after 32 clean cycles, ACQUIRE timeout, cal_fail at ±5 counts.
     - Logic bench cases no_band (cal_fail with lock low), rail, relock_jump
       and relock_off. The pfd carries the sampler, whose thresholds the
       blocks measurements print at every corner.
   * - DR-8
     - The whole transistor loop costs more than 30 minutes a corner.
     - major
     - The loop bench measures only what its comparison needs; its CPU time
       is recorded at every corner.
     - The two-run form at every corner (settling run with the behavioural
       oscillator and dividers, ten transistor cycles); loop bench cpu_s at
       every corner, recorded in README.md, and the whole run as make
       loop-whole.
   * - DR-9
     - The range and lock rows are judged on the schematic bank, so a drawn
       bank whose wiring lowers the top band below 4.10 GHz would pass.
     - major
     - The vco, model and loop benches take the extracted bank once it is
       drawn, and fail if its netlist is missing.
     - Done. signoff/pll.toml gives the bank its layout key, so every bench
       that holds the bank simulates its capacitance extraction; run on a
       copy without build/bank/bank.gds, the vco, vco_noise, model and loop
       benches each failed with "there is no file build/bank/bank.gds".
   * - DR-10
     - Fallback mode could ship without ever locking on transistors, because
       one dual-tank run per corner serves every lock row.
     - major
     - At tt the loop bench runs the transistor loop in both modes and
       reports the larger phase error and drift; power comes from the
       dual-tank run.
     - Loop bench at tt_27C_1v80 (figures dual_* and fallback_*).

2. Review of the first loop
---------------------------

The first transistor loop was read as a designer reads it at a review: the
netlists, a 40 ns run of the oscillator deck in both modes, the CI figures
and the open items. Two faults came from that reading, and a reviewer who had
only the specification, the limits and the revised plan found four more.
Each fix went into the architecture. The table names the case or run that
covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - The oscillator does not clip and its two modes give the same
       waveform (drain 0.25 to 1.65 V, G 1.18, drain second harmonic 0.10 of
       the fundamental in both modes), because thin-oxide bank switches held
       the tank below 1.7 V peak to peak.
     - critical
     - Every switch that sees the tank swing is nfet_g5v0d10v5, Cp floats and
       is about half the drain tank, and the technique is held as rows of the
       vco bench.
     - vco bench rows vco_clipping, vco_gate_gain, vco_even_mode (three rows),
       vco_second_harmonic and vco_stress_thick/thin at every corner. The
       even-mode and stress rows are met; clipping, gate gain and the second
       harmonic are not (signoff/pending, doc/failures.rst 2.8 and 8).
   * - DR-12
     - Pump mismatch leaves 27 to 40 ps of static error over a 253 to 343 ps
       reset pulse.
     - major
     - Aligned complementary drivers on the steering pairs, a folded-cascode
       dump buffer, and a reset pulse within 150 to 250 ps at every corner.
     - Rows phase_offset (loop bench), pfd_reset_pulse_short/long and
       cp_prop_match/cp_int_match (model bench) at every corner; ref_spur at
       ss; the mean phase error of the whole transistor loop (make
       loop-whole, README.md section 1.6), which found the slow feedback
       edge of doc/failures.rst 4.13.
   * - DR-13
     - G of 2 is out of reach with Ls = 5 nH, because the clamping pair and
       the varactors need 0.39 pF on a gate whose budget is 0.32 pF.
     - critical
     - Ls from the gate's capacitance budget, or the integral varactor on the
       drains.
     - vco bench G in every band at both tuning ends (row vco_gate_gain).
       Ls is 1.33 nH; the drain-side integral varactor was tried and gave
       25 MHz/V (doc/failures.rst 8.1).
   * - DR-14
     - vco_noise reads negative or NaN noise once the switches are thick
       oxide, because the kit gives a fully-on nfet_g5v0d10v5 negative
       thermal noise.
     - major
     - vco_noise and the model take 4kT·g_ds at such bias points and print
       each device and point replaced.
     - tests/test_vco_noise.py (one closed switch gives 4kT/R_on); the
       vco_noise bench prints the replaced devices at every corner.
   * - DR-15
     - A 100 kΩ bias resistor on a varactor node at 105 °C gives about
       -103.5 dBc/Hz at 1 MHz on its own, which the kicks on the drains and
       gates never see.
     - major
     - Every resistor that biases a varactor or feeds its well is under
       about 7 kΩ (here under 2 kΩ), and the tuning path is counted in the
       jitter budget.
     - vco_noise sources "varactor gate bias", "varactor bias ladder" and
       "well feeds" at every corner, and row pn_dual.
   * - DR-16
     - ACQUIRE times out inside the loop's own tolerance: a half-step
       residual with the zero at 0.4 times nominal takes 5.1 µs against the
       4 µs timeout, and auto-relock repeats the search without end.
     - major
     - Ki doubled (at most 31) during ACQUIRE, the trimmed Ki restored at
       lock, and a failed calibration parks in HOLD instead of retrying.
     - Logic bench cases zero_low and zero_low_phase.
