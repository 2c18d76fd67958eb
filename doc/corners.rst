.. ----------------------------------------------------------------------------
.. corners.rst          Block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

Corner crossings
================

The three sign-off corners pair slow devices with high passives, a low
supply and heat, and fast devices with low passives, a high supply and
cold. The specification's ranges also allow the crossings below, so the
shortest bench of each block was run once at each of them, outside CI, by
`make crossings` (benches/crossings.toml adds the corners and a `blocks`
bench that runs the detector, pump, filter, preset and start-up
measurements of benches/blocks.py alone). The vco bench simulates the
extracted bank, and every other figure is schematic. The divider bench ran
two fixed-seed mismatch samples at each crossing, the others the nominal
devices.

1. Corners
----------

The crossings are named as the sign-off corners are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives
     - vdd
     - Temperature
   * - ss_n40C_1v71
     - ss
     - high
     - 1.71 V
     - −40 °C
   * - ff_105C_1v71
     - ff
     - low
     - 1.71 V
     - 105 °C
   * - ss_lowrc_105C_1v71
     - ss
     - low
     - 1.71 V
     - 105 °C
   * - ff_highrc_n40C_1v89
     - ff
     - high
     - 1.89 V
     - −40 °C

2. Oscillator (vco bench)
-------------------------

The vco bench simulates the capacitance extraction of the drawn bank with
the other cells as schematic. Its range and technique rows read as follows,
dual-tank / fallback.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_lowrc_105C_1v71
     - ff_highrc_n40C_1v89
   * - Lowest frequency (GHz, at most 3.90)
     - 3.498 / 3.499
     - 3.743 / 3.743
     - 3.856 / 3.856
     - 3.384 / 3.383
   * - Highest frequency (GHz, at least 4.10)
     - 4.158 / 4.170
     - 4.257 / 4.267
     - 4.379 / 4.391
     - **4.020 / 4.035**
   * - Least overlap (MHz)
     - 76 / 79
     - 72 / 76
     - 75 / 77
     - 69 / 77
   * - Tank current (mA)
     - **5.27**
     - 11.12
     - 12.07
     - **5.49**
   * - Least G over bands and tuning ends
     - 0.92 / 0.92
     - 0.70 / 0.70
     - 0.79 / 0.79
     - 0.84 / 0.84
   * - Clipping fraction
     - 0.32 / 0.29
     - 0 / 0.06
     - 0 / 0
     - 0.27 / 0.25
   * - Even mode over 2·f0, band nearest 4 GHz
     - 0.968 / 0.925
     - 1.054 / 1.022
     - 1.009 / 0.984
     - 1.023 / 0.967
   * - Drain second harmonic, dual over fallback
     - 1.35
     - 1.21
     - 1.22
     - 1.30
   * - Thick and thin peak over rating
     - 0.37 and 0.78
     - 0.53 and 0.93
     - 0.48 and 0.90
     - 0.42 and 0.81
   * - Least k_vi span (MHz)
     - 108 / 110
     - 104 / 107
     - 110 / 112
     - 104 / 108
   * - CPU (s)
     - 376
     - 407
     - 429
     - 387

Extraction moves every band down by 2.3 to 3.8% (doc/bank_shift.rst), so
the lowest frequency clears 3.90 GHz at every crossing, by 44 MHz at
ss_lowrc_105C_1v71, and the top of the range falls short instead. Two
findings stand in signoff/pending:

- The tank current follows the bias core's resistor, so it runs from
  5.3 mA (high passives, cold) to 12.1 mA (low passives, hot) against 8 mA.
- With fast devices and high passives at −40 °C the highest band reaches
  4.020 GHz (4.035 GHz in fallback), 80 MHz short of 4.10 GHz. The same
  bank gives 3.856 GHz at the bottom with slow devices and low passives.
  Between these two crossings the bands move by 9% against each other, so
  the range must reach a ratio of about 1.15 at every corner, and it
  reaches 1.136 at ss_lowrc_105C_1v71. The bank needs about 1% more
  tuning ratio and a new centre. That moves every band at the sign-off
  corners too and was not attempted in this revision.

An earlier run of these crossings read 11.2 GHz at the top of the range
at ff_highrc_n40C_1v89, which was first taken for a parasitic mode. The
oscillation had died in bands 5 to 15, and the bench counted zero
crossings of a residue below 0.1 mV. The cause was the bench's start
kick, which centred the gates on a gate bias estimated from process and
temperature alone (1.113 V there, against the bias cell's own 1.039 V with
high passives). The 2 MΩ filter of the bias cell held vg_osc at the
estimate for microseconds, and the pair took the whole 5.5 mA in triode.
The bench now centres the kick on the operating point of vg_osc in the
same deck, fails a window whose drain swing is below 50 mV, and reads the
terminal stress only while vtune_i lies within the supply, since no pump
drives it beyond (doc/failures.rst 6.13). The table above comes from the
bench so mended.

The gate gain and second-harmonic rows are missed at every crossing, and
the clipping row at the two hot ones, for the reason given in
doc/failures.rst (sections 2.8 and 8).

3. Divider chain (divider bench)
--------------------------------

The chain divides by 2 and by 32 at every crossing. The two mismatch
samples at 4 GHz read as follows, the same figures as before div4 drove
fbi and fbq through kit clock buffers.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_lowrc_105C_1v71
     - ff_highrc_n40C_1v89
   * - Quadrature error (°, at most 5)
     - 2.70 to 2.84
     - 0.84 to 1.26
     - 2.27 to 2.43
     - 0.58 to 1.02
   * - Duty error (%)
     - 1.09 to 1.30
     - 1.78 to 1.87
     - 2.02 to 2.26
     - 1.64
   * - CPU (s, both samples)
     - 57
     - 58
     - 67
     - 59

4. Detector, pumps, filter and bias (blocks bench)
--------------------------------------------------

The project's rows on the detector and pumps, and the bias start-up, read
as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_lowrc_105C_1v71
     - ff_highrc_n40C_1v89
   * - Reset pulse (ps, 150 to 250)
     - **264**
     - 175
     - 244
     - 152
   * - Static offset at vdd/2 (ps)
     - −2.6
     - +3.9
     - −3.7
     - +3.6
   * - Late and early thresholds (ps)
     - +124 and −131
     - +105 and −105
     - +122 and −133
     - +75 and −90
   * - Proportional mismatch (%, at most 5)
     - 3.8
     - 3.2
     - 2.6
     - 2.9
   * - Integral mismatch (%, at most 5)
     - 4.7
     - 4.1
     - 4.1
     - 3.7
   * - Preset settling (ns)
     - 61
     - 35
     - 38
     - 55
   * - Start-up (ns, at most 250)
     - 201
     - 153
     - 171
     - 164
   * - CPU (s)
     - 147
     - 120
     - 124
     - 170

The reset pulse spreads 1.74 times from ff_highrc_n40C_1v89 to ss_n40C_1v71,
which the 150 to 250 ps window cannot hold (doc/failures.rst 4.16), and it
stands in signoff/pending. The pumps hold their match at every crossing
since their enables were changed (doc/failures.rst 4.14 and 4.15), and the
bias settles within 0.25 µs (5.7 and 5.8).

5. Runs
-------

The blocks figures come from `signoff sim benches/crossings.toml blocks` at
each crossing on commit ae7ac56, 561 CPU-seconds on two cores. The vco and
divider figures come from runs with the oscillator bench of commit 90b13fc,
which starts the oscillator about its own gate bias, on the cells of
ae7ac56 except the bias cell, whose pump reference and start-up leg were
being changed at the time; every DC level of that cell, the oscillator's
gate bias and tank current among them, is the same to six digits in each
version. The vco bench simulated the capacitance extraction of
build/bank/bank.gds with the other cells as schematic, and the divider
bench holds no bank. The four vco runs took 1,599 CPU-seconds and the
divider runs 241, on three to four cores of an 8-core machine.
