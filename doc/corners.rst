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
measurements of benches/blocks.py alone). Every figure is schematic. The
divider bench ran two fixed-seed mismatch samples at each crossing, the
others the nominal devices.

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

The range rows and the technique rows of the vco bench read as follows in
dual-tank mode (fallback in brackets where it differs in kind).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_lowrc_105C_1v71
     - ff_highrc_n40C_1v89
   * - Lowest frequency (GHz, at most 3.90)
     - 3.532
     - 3.780
     - **3.904** (3.909)
     - 3.374
   * - Highest frequency (GHz, at least 4.10)
     - 4.233
     - 4.335
     - 4.474
     - **11.42**, a parasitic mode; the tuning sweep reads 4.107
   * - Least overlap (MHz)
     - 95
     - 94
     - 95
     - 41
   * - Tank current (mA)
     - **5.3**
     - 11.4
     - 12.1
     - **5.4**
   * - Least G over bands and tuning ends
     - 1.03
     - 0.77
     - 0.94
     - 0.12 (the parasitic mode)
   * - Clipping fraction
     - 0.21
     - 0
     - 0
     - 0.39
   * - Even mode over 2·f0, band nearest 4 GHz
     - 0.95
     - 1.05
     - 1.01
     - 1.01
   * - Drain second harmonic, dual over fallback
     - 1.46
     - 1.33
     - 1.31
     - 1.40
   * - Thick and thin peak over rating
     - 0.36 and 0.76
     - 0.49 and 0.91
     - 0.44 and 0.98
     - 0.43 and 0.79
   * - Least k_vi span (MHz)
     - 122
     - 118
     - 123
     - 82
   * - CPU (s)
     - 271
     - 317
     - 396
     - 415

Three findings need work and stand in signoff/pending:

- The tank current follows the bias core's resistor, so it runs from
  5.3 mA (high passives, cold) to 12.1 mA (low passives, hot) against 8 mA.
- With high passives and fast devices at −40 °C one run of band 0 started
  in a parasitic mode near 11.4 GHz with the gates almost still, at the
  5.4 mA that the tank source then gives.
- The 16 bands cover the sign-off corners, whose devices and passives move
  the same way, but not the crossings, which move the bands by about 7%
  against each other: the lowest frequency misses 3.90 GHz by 4 MHz with
  slow devices and low passives, and the highest clears 4.10 GHz by only
  7 MHz with fast devices and high passives. The bank needs a wider span.

The clipping, gate gain and second-harmonic rows are missed at every
corner for the reason given in doc/failures.rst (sections 2.8 and 8).

3. Divider chain (divider bench)
--------------------------------

The chain divides by 2 and by 32 at every crossing. The quadrature error of
the two mismatch samples is 2.70 to 2.84° (ss_n40C_1v71), 0.84 to 1.26°
(ff_105C_1v71), 2.27 to 2.43° (ss_lowrc_105C_1v71) and 0.58 to 1.02°
(ff_highrc_n40C_1v89), against 5°, and the duty error at most 2.3%.

4. Detector, pumps, filter and bias (blocks bench)
--------------------------------------------------

The project's rows on the detector and pumps read as follows.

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
     - −0.9
     - +4.0
     - −3.5
     - +3.7
   * - Late and early thresholds (ps)
     - +124 and −131
     - +105 and −105
     - +122 and −133
     - +75 and −90
   * - Proportional mismatch (%, at most 5)
     - 3.8
     - **15.9**
     - 3.2
     - 2.9
   * - Integral mismatch (%, at most 5)
     - **5.4**
     - 4.2
     - 4.2
     - 3.8
   * - Preset settling (ns)
     - 61
     - 35
     - 38
     - 55
   * - Start-up (ns)
     - 238
     - 201
     - 218
     - 198
   * - CPU (s)
     - 206
     - 136
     - 185
     - 231

The reset pulse spreads 1.74 times from ff_highrc_n40C_1v89 to ss_n40C_1v71,
which the 150 to 250 ps window cannot hold, and the proportional pump loses
its match with fast devices at 105 °C and 1.71 V. Both stand in
signoff/pending.

The runs took 2,445 CPU-seconds in all on an 8-core machine. They used
the cells as of commit bda5bc1, before div4 drove fbi and fbq through kit
clock buffers (doc/failures.rst 4.13); that change is outside the
quadrature path, and the crossings were not run again after it. They
also predate the drawn bank: the vco figures above come from the bank's
schematic with Cp of 11.97 µm, and extraction with Cp of 9.50 µm moves
every band (doc/bank_shift.rst), so the range rows at the crossings are to
be read again on the extracted bank.
