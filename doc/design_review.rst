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
     - tests/test_noise.py (one closed switch gives 4kT/R_on); the noise
       stage of the model bench prints the replaced devices at every
       corner.
   * - DR-15
     - A 100 kΩ bias resistor on a varactor node at 105 °C gives about
       -103.5 dBc/Hz at 1 MHz on its own, which the kicks on the drains and
       gates never see.
     - major
     - Every resistor that biases a varactor or feeds its well is under
       about 7 kΩ (here under 2 kΩ), and the tuning path is counted in the
       jitter budget.
     - Noise stage sources "varactor gate bias", "varactor bias ladder" and
       "well feeds" at every corner (model bench), and row pn_dual.
   * - DR-16
     - ACQUIRE times out inside the loop's own tolerance: a half-step
       residual with the zero at 0.4 times nominal takes 5.1 µs against the
       4 µs timeout, and auto-relock repeats the search without end.
     - major
     - Ki doubled (at most 31) during ACQUIRE, the trimmed Ki restored at
       lock, and a failed calibration parks in HOLD instead of retrying.
     - Logic bench cases zero_low and zero_low_phase.

3. Review of the finished specification
---------------------------------------

The landed design was read again once every row and part was built: the
cells, the waveforms that the vco bench saved at tt_27C_1v80 in both modes,
the noise of vco_noise by source, and a fresh-clone CI run. A separate sweep
of about fifteen oscillator cores tested whether the clipping rows can be met,
and one reviewer who had only the specification, the limits and the revised
plan read the revision. DR-19, DR-22, DR-24 to DR-28, DR-31 and DR-32 were
taken up by the revision that followed (tank current, range at the
crossings, tuning path, loop repairs). Their fixes are given below, and
what they left short stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-17
     - Hard clipping with G of 2 is out of reach with coils of Q 10 inside
       the power limit: every swept core above G 1.3 read no clipping, even
       at 22 mA.
     - critical
     - The rows stay, printed as unmet with three attempt records each; the
       design aims at the even mode, the mode switch and a quiet tank.
     - Rows vco_clipping and vco_gate_gain at every corner, out_of_reach
       doc/attempts/hard_clipping_1.rst to _3.rst.
   * - DR-18
     - Fallback does not remove the even mode: grounding the Cp midpoint
       leaves 0.62 of the dual-tank common-mode impedance at 2·f0 at tt.
     - critical
     - A second thick-oxide switch at the drain coil's centre tap takes the
       centre-tap capacitor away in fallback and moves the common-mode
       resonance well above 2·f0.
     - Rows vco_fallback_cm_ratio, vco_fallback_cm_peaks_2f0,
       vco_cm_peaks_f0 and vco_second_harmonic at every corner (vco bench,
       AC at the oscillator's own operating point).
   * - DR-19
     - The tuning path, not the core, sets the phase noise at tt.
     - major
     - Well feeds of 50 Ω, every varactor tap filtered through 0.9 MΩ and
       10 to 20 pF, gate bias resistors halved (doc/failures.rst 2.21);
       k_vp kept near 200 MHz/V.
     - The noise stage of the model bench prints the core and tuning-path
       sums in both modes at every corner; the shortfall against 3 dB
       stands in signoff/pending tuning_path_noise.
   * - DR-20
     - The gate leads its driving drain by about 40°, so the oscillation sits
       off the drain tank's peak.
     - major
     - The vco bench prints the phase in both modes; the design aims under
       20°.
     - vco bench figures dual_g2_lead_deg, dual_g1_lead_deg and their
       fallback pair;
       tests/test_vco.py phase tests (a shifted sine read back with its
       sign).
   * - DR-21
     - Waveform figures can come from a dying, unsettled or mismatched run,
       and a 0.3 V sine bottoming at 0.09 V read a clipping share of 0.25.
     - major
     - Settled probe window (halves within 2%), a 0.2 V floor on the drain
       fundamental, both modes in one band at one tuning, common mode at the
       operating point, clipping counted only with the device in triode.
     - tests/test_vco.py known answers: a decaying ring and a growing
       envelope refused, probes in two bands refused, a small sine bottoming
       near ground reads no clipping, a clipped wave with its device in
       triode reads its share.
   * - DR-22
     - The tank current spreads from 5.3 to 12.1 mA over the crossings while
       the gate bias follows another reference.
     - major
     - Tank current and replica from one V/R reference of its own in the
       bias cell (doc/failures.rst 5.9 to 5.11).
     - vco bench tank current at every corner; make crossings records the
       tank current and the start-up swing of bands 0 and 15 in both modes
       (doc/corners.rst).
   * - DR-23
     - The out_of_reach records were sentences, so signoff reported "there
       is no file" for each in every run.
     - major
     - Three record files in doc/attempts/ for each row kept out of reach.
     - signoff run notes the rows as recorded out of reach, with no error.
   * - DR-24
     - A lower k_vp breaks the gain trim unless the count gets finer.
     - critical
     - k_vp stays near 200 MHz/V, so the count is not made finer.
     - Loop and model benches print the trim's count difference at every
       corner.
   * - DR-25
     - The range misses the crossings at the top with fast devices and high
       passives.
     - major
     - Coils scaled by 0.923 and the integral varactor grown from 95 to 107
       units (doc/failures.rst 2.22).
     - Range rows of the vco bench at every corner; make crossings
       (doc/corners.rst).
   * - DR-26
     - More gate swing shrinks k_vi below its floor at ff.
     - major
     - The integral varactor grew with the range; the least k_vi over the
       bands and modes is held as a row.
     - Row vco_kvi_floor at every corner (vco bench).
   * - DR-27
     - 11 mA of tank current does not fit 33 mW.
     - minor
     - Tank current at most 10.5 mA.
     - Row power of the loop bench at tt.
   * - DR-28
     - A 1 ns settling step drives vtune_p out of range once R_p grows.
     - minor
     - k_vp was not lowered, so the settling run keeps its 1 ns step.
     - Loop bench settling run at every corner.
   * - DR-29
     - The coils were Q 12, not the specified Q 10.
     - critical
     - Series R of each coil re-sized for a differential Q of 10.0 at 4 GHz
       with the substrate branch.
     - tests/test_coil.py: AC of each coil cell alone, Q 10 ± 0.2, and a
       coil of Q 12 refused.
   * - DR-30
     - The Cp midpoint's 50 kΩ bias modulates the frequency, and vco_noise
       booked the extracted bank's devices as bank bias.
     - major
     - Midpoint bias of about 5 kΩ; bank noise booked by model and nets.
     - tests/test_noise.py on a trimmed extraction; noise stage group
       "cp midpoint bias" at every corner (model bench); bank bench
       g_cm_dual_us.
   * - DR-31
     - C_p omits the varactor load, so the third pole sits near 3.8·fc.
     - minor
     - No C_p is drawn, since the measured load alone exceeds the plan's
       0.58 pF (doc/failures.rst 4.18).
     - Model bench figures pole_mhz, pole_over_crossover and
       phase_margin_deg in both modes at every corner; the shortfall
       against 8·fc stands in signoff/pending loop_pole.
   * - DR-32
     - The chord gain of the proportional varactor misses its 5% bound.
     - minor
     - The pump reference is scaled by the chord-to-local ratio of 0.885,
       so the trim works on the gain the loop sees (doc/failures.rst 2.20).
     - Row vco_kvp_trim at every corner (vco bench).
   * - DR-33
     - vco_noise could judge a band that the loop does not use.
     - minor
     - The noise stage now runs inside the model bench in the band that
       bench locks in (one band walk, benches/tuning.py).
     - tests/test_tuning.py band choice and walk on known tables; model
       bench figures dual_band and fallback_band.

4. Review of the revised oscillator and the run time of CI
-----------------------------------------------------------

The landed design at commit 2a62b90 was read again: a fresh-clone CI run
held to 6 cores (green in 50 minutes, 15,829 CPU-seconds), the CPU of every
deck, the oscillator's common-mode AC runs, the noise by source and the
kick fits of both noise benches, and an AC run of the coil cells. The
findings below are those that the revision of the noise stage and of the
run time takes up. DR-38, DR-39, DR-43 and DR-45 to DR-55 belong to the
loop's revision against its supply and are not built yet; the phase
offset of DR-39 stands in signoff/pending phase_offset.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-34
     - CI cannot land on a 2-core machine: 15,829 CPU-seconds at about 112
       a minute is about 140 minutes, past the 120 in which a run must end.
     - critical
     - The vco_noise and spur benches are gone into the model bench, one
       band walk serves the model and loop benches, ramps take looser
       Newton tolerances, staircase levels after small steps are shorter,
       and a deck with the same input runs once in a build and its fault
       copies (doc/failures.rst 10.21, 10.24, 10.26, 10.27, 10.29, 10.30).
     - Fresh-clone CI run of 8e0be7f alone on 8 cores: vco, model, loop and divider benches 23,574 CPU-seconds on a slow day, about 12,700 in the units of the run of 2a62b90 (README section 1.2). No 2-core run has finished on this revision; ci_cpu_time stands in signoff/pending.
   * - DR-35
     - The drain ISF was not measured: fit residuals of 0.24 to 0.73 of the
       fit's rms, half-charge kicks reading 0.60, 0.94 and -0.48 of the
       full ones, and 16 kicks fitting 13 coefficients.
     - major
     - Kicks start at 10 ns, after the start-up drift, with a knot of the
       drift spline every 16 cycles (doc/failures.rst 6.16); 20 fC at the
       drain and 10 fC at the gate, far above the readout's floor at 200
       steps a cycle (6.17, 6.18); each reading from the third cycle after
       its kick with the disturbed amplitude's decay fitted (6.19); signs
       that turn every kick (6.21); rising and falling crossings (6.22);
       crossings inside a kick's pulse left out (6.23); 28 full and 8 half
       kicks a site for four harmonics, 3.1 samples a coefficient (6.26).
     - Rows isf_fit_residual (at most 0.15), isf_half_ratio_low and
       isf_half_ratio_high (0.85 to 1.15), both sites and modes, at every
       corner (model bench): residual at most 0.045, half-kick ratios 0.91 to 1.08 (CI run of 8e0be7f). tests/test_noise.py
       (classes KickJumps, Isf, Schedule, Worst).
   * - DR-36
     - Two benches measured the same oscillator noise and printed two
       figures.
     - major
     - The model bench holds the corner's one noise measurement (its noise
       stage, benches/noise.py) in the band it locks in, and the
       phase-noise rows read it; vco_noise left signoff/pll.toml and runs
       other bands as `make noise-bands`.
     - Rows pn_dual and pn_advantage on model figures, and the jitter rows
       from the same noise: dual-tank phase noise −120.2, −117.5 and −122.7 dBc/Hz at tt, ss and ff, jitter 0.40 to 0.63 ps (CI run of 8e0be7f, estimates).
   * - DR-37
     - No circuit fault moved a row of the model bench.
     - major
     - The pump fault pump_dump_swap is aimed at spec:ref_spur, read at
       ss_105C_1v71 by the model bench from the transistor ripple; the
       spur bench is gone.
     - Fault pump_dump_swap on spec:ref_spur; a scratch run at ss_105C_1v71 read −30.5 dBc faulted against −55.9 normal (tests/faults/pump_dump_swap.patch). The CI run of 8e0be7f caught it (faults 2 of 2).
   * - DR-40
     - The dual-tank mode seemed to upconvert more flicker than fallback
       (364 against 123 kHz at tt).
     - minor
     - Restated after DR-35: those corners came from drifting drain samples
       that gave the drain ISF false fourth to sixth harmonics
       (doc/failures.rst 6.24). The datasheet (section 6) explains what
       sets the corner in each mode.
     - Noise stage flicker corners in both modes at every corner: 27, 28 and 50 kHz in dual-tank mode and 32, 54 and 12 kHz in fallback at tt, ss and ff (CI run of 8e0be7f, estimates).
   * - DR-41
     - The CPU budget did not add up: five benches alone summed to 11,345
       CPU-seconds against a 9,000 bound.
     - major
     - The binding bound is the 2-core landing, 11,000 CPU-seconds, with
       cuts named inside the benches too (doc/failures.rst 10.21 to 10.31,
       6.25 and 6.26 for the noise stage's kicks).
     - The recorded CI runs, CPU of every bench at every corner (README
       section 1.2).
   * - DR-42
     - A bench that failed on the ISF check would void every model row.
     - major
     - The ISF's residual and half ratio are figures held by project rows,
       pending while unmet; the noise stage fails only where a site cannot
       be fitted (too few samples, samples bunched in half the cycle, no
       crossings after a kick).
     - Rows isf_fit_residual, isf_half_ratio_low and isf_half_ratio_high;
       tests/test_noise.py test_too_few_samples_fail,
       test_samples_bunched_in_half_the_cycle_fail and
       test_kick_without_crossings_after_it_fails.
   * - DR-44
     - A spur from the charge per reference cycle shows no transistor
       ripple, so it cannot see a fault that only reshapes the pump
       current within the cycle.
     - major
     - The row stays on the transistor ripple with the local gain, run by
       the model bench at every corner, and the model's spur is printed
       beside it (model_ref_spur_dbc, ref_spur_model_minus_transistor_db).
     - Rows ref_spur and spur_every_corner and fault pump_dump_swap:
       transistor ripple −55.3 to −53.1 dBc at the three corners, the model's spur 28 to 41 dB lower (CI run of 8e0be7f).
