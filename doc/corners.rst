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
devices. The figures below come from the run of commit fe8cce2 (section
5).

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
dual-tank / fallback. The tank current is given against its 10.01 mA at
tt_27C_1v80, and the start-up swing is the least differential drain
fundamental along the whole tuning ramp of the band.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_lowrc_105C_1v71
     - ff_highrc_n40C_1v89
   * - Lowest frequency (GHz, at most 3.88)
     - 3.534 / 3.535
     - 3.750 / 3.752
     - 3.860 / 3.860
     - 3.418 / 3.424
   * - Highest frequency (GHz, at least 4.12)
     - 4.298 / 4.330
     - 4.368 / 4.385
     - 4.495 / 4.518
     - 4.153 / 4.176
   * - Least overlap (MHz)
     - 116 / 123
     - 114 / 118
     - 121 / 127
     - 106 / 115
   * - Tank current (mA, against tt)
     - 8.53 (−14.8%)
     - 10.00 (−0.1%)
     - 10.83 (+8.2%)
     - 9.29 (−7.2%)
   * - Start-up swing, band 0 (V)
     - 1.45 / 1.39
     - 2.28 / 2.22
     - 1.96 / 1.92
     - 1.95 / 1.88
   * - Start-up swing, band 15 (V)
     - 0.93 / 0.90
     - 1.64 / 1.61
     - 1.25 / 1.19
     - 1.35 / 1.34
   * - Least G over bands and tuning ends
     - 0.76 / 0.75
     - 0.58 / 0.57
     - 0.69 / 0.68
     - 0.64 / 0.64
   * - Clipping fraction
     - 0.23 / 0.23
     - 0 / 0
     - 0 / 0
     - 0.20 / 0.19
   * - Even mode over 2·f0, band nearest 4 GHz (every band)
     - 1.002 (0.959 to 1.081)
     - 1.080 (1.027 to 1.119)
     - 1.067 (0.989 to 1.072)
     - 1.017 (1.008 to 1.138)
   * - Fallback common-mode impedance at 2·f0 over dual
     - 0.39
     - 0.44
     - 0.41
     - 0.41
   * - Drain second harmonic, dual over fallback
     - 2.74
     - 2.40
     - 2.57
     - 2.74
   * - Thick and thin peak over rating
     - 0.43 and 0.85
     - 0.47 and 0.88
     - 0.45 and 0.87
     - 0.47 and 0.89
   * - Least k_vi (MHz/V, at least 110)
     - 150 / 156
     - 148 / 151
     - 159 / 163
     - 141 / 148
   * - Trim error of the chord (%, within ±5)
     - +1.5 / −0.2
     - +0.2 / +1.6
     - +0.3 / −0.2
     - +1.6 / +3.0
   * - CPU (s)
     - 515
     - 521
     - 622
     - 642

Every band starts and holds its swing in both modes, and 3.90 to 4.10 GHz
is covered with at least 20 MHz to spare at every crossing: the bottom
clears by 40 MHz at ss_lowrc_105C_1v71 and the top by 53 MHz at
ff_highrc_n40C_1v89. The tank current stays within −14.8% to +8.2% of tt
here, and within −13.4% to +14.4% at the sign-off corners (8.67 mA at
ss_105C_1v71 and 11.45 mA at ff_n40C_1v89), against ±20%. The gate gain
and clipping rows are missed at every crossing, for the reason given in
doc/failures.rst (sections 2.8 and 8), and the drain no longer clips at
the two hot crossings (2.21).

On the cells before this revision (commit ae7ac56 with the oscillator
bench of 90b13fc), the top of the range reached only 4.020 GHz at
ff_highrc_n40C_1v89 and the tank current ran from 5.27 to 12.07 mA,
because it followed the beta multiplier's resistor (doc/failures.rst 11.1
and 11.2). An earlier run of those cells read 11.2 GHz at the top of the
range at ff_highrc_n40C_1v89, because the bench's start kick centred the
gates on an estimated gate bias and the oscillation died. The bench now
centres the kick on the operating point of vg_osc in the same deck, fails
a window whose drain swing is below 50 mV, and reads the terminal stress
only while vtune_i lies within the supply (doc/failures.rst 6.13).

3. Divider chain (divider bench)
--------------------------------

The chain divides by 2 and by 32 at every crossing. The two mismatch
samples at 4 GHz read as follows.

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
     - 45
     - 44
     - 48
     - 50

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
     - −2.1
     - +3.9
     - −4.0
     - +3.5
   * - Late and early thresholds (ps)
     - +124 and −131
     - +105 and −105
     - +122 and −133
     - +75 and −90
   * - Proportional mismatch (%, at most 5)
     - 3.8
     - 3.4
     - 2.7
     - 2.9
   * - Integral mismatch (%, at most 5)
     - 4.7
     - 4.3
     - 3.9
     - 3.8
   * - Preset settling (ns)
     - 112
     - 69
     - 71
     - 110
   * - Start-up (ns, at most 250)
     - 218
     - 166
     - 185
     - 181
   * - CPU (s)
     - 166
     - 148
     - 148
     - 201

The reset pulse spreads 1.74 times from ff_highrc_n40C_1v89 to ss_n40C_1v71,
which the 150 to 250 ps window cannot hold (doc/failures.rst 4.16), and it
stands in signoff/pending. The pumps hold their match at every crossing,
and the bias settles within 0.25 µs. Preset settling takes longer than on
the cells before this revision (61 ns at ss_n40C_1v71), because the bench
now loads the tuning nodes with varactor loads of 0.88 and 0.85 pF
(doc/failures.rst 4.18), and it stays within the 0.25 µs of BIAS.

5. Runs
-------

Every figure above comes from `make crossings` on commit fe8cce2, run on
four cores of an 8-core machine beside the three runs of make loop-whole:
the vco bench on the capacitance extraction of build/bank/bank.gds with the
other cells as schematic, the divider bench with its two mismatch samples
and the blocks bench on the schematic. The vco runs took 2,300
CPU-seconds, the divider runs 187 and the blocks runs 662. The command
ends with a non-zero status because signoff sim reports the vco_clipping
and vco_gate_gain rows as missed at every crossing; no bench failed.
