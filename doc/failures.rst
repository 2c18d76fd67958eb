.. ----------------------------------------------------------------------------
.. failures.rst         Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each note gives what failed in simulation, its cause, and the fix. The runs
of sections 1 to 8 were schematic simulations of single blocks or of the
closed loop; section 9 covers the drawn bank, its DRC, LVS and extraction.

1. Kit devices
--------------

1.1 mult= is ignored
   A beta multiplier settled at 1 µA instead of 25 µA, a CML tail ran at
   100 µA instead of 900 µA, and a MIM written as mult=5 measured one unit.
   The kit's transistor and MIM subcircuits use mult only in their mismatch
   terms and never pass it to the device. Every multiplied kit device now
   uses a wider device, repeated instances, m= (checked at 4.00 times) or vm
   on the varactor.

1.2 Inline comments with an asterisk
   A resistor line with a trailing ``* comment`` failed with "unknown
   parameter (*)", and subcircuit lines only happened to drop the tail.
   Every inline comment in the cells uses ``$``.

1.3 Narrow integral sink
   An integral pump unit of nfet_01v8 W=1 L=2 carried 1.03 µA against the
   W=5 bias diode instead of 1.25 µA, because of the narrow-width effect. Each
   unit is now two W=2.4 L=2 devices in series, which also halves its output
   conductance.

2. Oscillator
-------------

2.1 No start at 0.75 V gate bias
   The core did not start with its gates at 0.75 V. The nfet_g5v0d10v5
   threshold is 0.84 V at tt, so the pair carried 0.1 mA and its gm was far
   below 1/(G·R). vg_osc was raised to 1.2 V, with the bias replica in strong
   inversion at 25 µA.

2.2 Low varactor Q
   A varactor drawn as one wide device (w=120, l=0.5) had a Q near 0.5,
   because the kit's gate resistance grows with w/l. The varactors are small
   units multiplied with vm.

2.3 Tank loaded by its varactors
   The first tank had 38 Ω per side instead of about 180 Ω. cap_var_lvt has
   a Q of 2 to 5 at 4 GHz in its transition, so a large varactor share
   wrecked the tank. The varactor share and its coupling were cut.

2.4 Tuning in depletion
   With the varactor gates at vcm the tuning range sat where the C-V curve is
   flat, so k_vi was about 10 MHz/V. The gates are biased from a ladder at
   about two thirds of vdd, which centres the transition on the range.

2.5 Slow varactor bias in the tuning run
   The first closed loop held a 1.4 ns static error with vtune_i railed at
   1.55 V, although the tuning run had given a lock voltage of 1.13 V. The
   varactor gate bias resistors had a 300 ns time constant, so the 14 ns
   settling of each tuning step read a frequency that the loop never saw.
   The bias resistors were shortened (10 ns), and the loop then locked at
   the voltage that the tuning run gave.

2.6 Varactors moved to the gates
   Enough drain varactor for the planned k_vi and k_vp dropped the tank to
   about 38 Ω a side, and at G = 2.5 the gates had no room for it. The
   varactors sit on the gates behind small series MIM capacitors, where a
   femtofarad moves the frequency several times more. This set a smaller
   gate coil and a gate gain near 1.2 instead of 2.5.

2.7 No clipping with thin-oxide bank switches
   In a 40 ns run of band 7 at tt the drain swung 0.25 to 1.65 V and the
   gate 0.25 to 1.96 V in both modes, with a gate gain of 1.18 and the same
   second harmonic in either mode. Thin-oxide bank switches held the tank
   below 1.7 V peak to peak, and the floating Cp (about 0.1 pF a side) was
   too small a part of the drain tank for its midpoint to move the even
   mode. The bank and mode switches are now nfet_g5v0d10v5, and Cp (380 fF
   a side) is about half of the drain tank.

2.8 Drain tank resistance far below the plan
   With the gate gain near 2 the drain tank measured 93 Ω a side at G 1.78,
   75 Ω at 1.92 and about 60 Ω at 2.1, against the 185 Ω of the plan, so
   8 mA gives a drain fundamental of only 0.3 to 0.45 V. The gate coil's
   loss, the varactors on the gates and the thick bank switches all count
   G² times. In the landed design (pair off, band 5, tt) the drain tank is
   106 Ω a side, and its loss divides as gate coil 42%, drain coil 21%,
   proportional varactor 16%, integral varactor 10%, bank 8% and the rest
   3%. Not fixed; section 8 gives the attempts.

2.9 Band 15 did not start at ss
   A W = 100 µm pair at 40 µA/µm had too little gm for band 15 at
   ss_105C_1v71. The pair is W = 200 µm, and the gate-bias replica runs at
   the same current density.

2.10 Operating point lost in the varactor model
   A ±0.15 V gate kick drove 35 mA through the gate coil, and the
   operating point failed inside cap_var_lvt ("out of range for cosh").
   The same error stopped ss band 0 when a MIM divider ratio neared 0.8.
   The kick is ±0.06 V with starting guesses for the varactor nodes, and
   each divider is sized against the varactor's least capacitance.

2.11 Even mode pulled down by the bank
   The even mode sat at 0.77 to 0.89 of 2·f0, because the drain bank's
   switch junctions load the common mode, and bank switches whose gates were
   tied straight to the band bits pulled it lower. The switch gates are fed
   through resistors, a 0.4 pF capacitor at the drain coil's centre tap sets
   the common-mode resonance, and Lp is 2 nH.

2.12 Fallback keeps a weak even mode
   Grounding the Cp midpoint halves the even-mode impedance but leaves its
   peak near 2·f0 (0.93 to 0.98 of 2·f0), because the gate tank's common
   mode resonates there too. The drain second harmonic in fallback is
   therefore only 1.3 to 1.4 times smaller than in dual-tank mode. Fixed
   by the centre-tap switch (2.17).

2.13 Phase noise set by the bias
   The vco_noise bench read about -91 dBc/Hz at 1 MHz at tt and ss. The
   low-frequency noise of the beta multiplier was copied about 336 times
   into the 8 mA tank current and turned into frequency by current pushing
   (-1.5 to -4 GHz/A), and the vg_osc replica's noise entered through the
   gate-bias gain. The well feeds (about -114 dBc/Hz) and the varactor
   ladder (about -117) add the tuning path's share. The mirror gates and
   vg_osc are now filtered through 2 MΩ, each with a transmission gate that
   shorts the filter while a settle timer in the bias cell runs after en,
   and the vg_osc replica runs at 100 µA so that it charges the gate network
   in time. The varactor ladder runs at 0.9 mA with taps under 0.5 kΩ, and
   the well feeds and gate bias resistors were halved. The bench then reads
   -114.1, -112.1 and -116.5 dBc/Hz at tt, ss and ff.

2.14 Settle switch that could not conduct
   An NMOS switch across the mirror's filter resistor never conducted,
   because the filtered node starts at vdd. It is a transmission gate. The
   off clamp on the filtered node leaked 1.5 nA at 105 °C, a 0.7% current
   error through 2 MΩ, so the clamp now acts through the closed switch. A
   4× replica boost during start-up made the tank current dip 7% when it
   switched off, and it was dropped.

2.15 Even mode above its window at the operating point
   Read at the oscillator's own operating point, with the pair carrying the
   tank current, the common-mode resonance sits higher and is damped more
   than in the passive tank. In band 4 at tt_27C_1v80 it moves from 8.125 to
   8.505 GHz and its peak falls from 148 to 47 Ω. The vco bench (extracted
   bank) then reads the even mode at 1.061 of 2·f0 in the band nearest 4 GHz
   and 1.042 to 1.108 over the bands at tt, but 1.123 (band 6) and 1.098 to
   1.157 at ff_n40C_1v89, so vco_even_mode and vco_even_mode_high miss
   there. The centre-tap capacitor sets this resonance mostly and must be
   sized against the operating point, which this revision does not do.
   Fallback keeps a peak near 2·f0 and 0.85 (tt) and 0.93 (ff) of the dual-
   tank impedance at 2·f0. Fixed with the centre-tap capacitor sized at the
   operating point (2.17).

2.16 Bands 13 to 15 stopped at ss on coils of Q 10
   Once the coils were re-sized to a differential Q of 10.0, the vco bench
   at ss_105C_1v71 lost the oscillation in bands 13 to 15 in both modes.
   Along the vtune_i ramp the drain fundamental of band 15 fell from 0.21 to
   0.02 V, band 14 to 0.06 V and band 13 to 0.14 V, and the bench stopped on
   a window under 50 mV. The lower coil Q left the 8 mA pair at 20 µA/µm
   with no loop gain to spare in the bands with the most bank capacitance,
   where the tank resistance is lowest, and the model bench stopped in the
   same way in its band 15 ramp (48.1 mV at an equivalent tuning voltage of
   0.75 V). The tank current is now 10.3 mA at
   rest at tt (10.0 mA while oscillating), within the 10.5 mA that the power
   budget allows, from narrower mirror fingers, and the gate-bias replica
   runs at the pair's new density of 25.7 µA/µm. Cv grew from 12.5 to 17 µm
   for the start-up margin of band 15 at ss (least gate gain 0.786 there).
   The integral varactor grew from vm=55 behind 15.34 µm to vm=95 behind
   20.5 µm and the proportional MIMs from 10.57 to 14.5 µm, for k_vi at
   ff_n40C_1v89, and Cp was cut from 9.50 to 4.50 µm to hold the range
   against the added capacitance. The vco bench (schematic core, extracted
   bank, cells of commit 94f832e) reads a least drain fundamental over the
   0.4 to 1.4 V ramp of 0.739 V (dual) and 0.717 V (fallback) in band 15 at
   ss_105C_1v71, and every band of every corner starts in both modes.

2.17 Fallback that kept the even mode
   Grounding the Cp midpoint left the drain common-mode impedance at 2·f0 at
   0.62 of its dual-tank value in the passive tank and 0.85 to 0.93 at the
   operating point, with its peak still within 0.93 to 0.98 of 2·f0. The
   common-mode resonance is set by the capacitance of the drain coil's
   centre tap in series with the coil_p halves, and Cp is a small part of
   the drains' common-mode capacitance. The two fixed centre-tap MIMs are
   replaced by Ccts (16 µm) from itank to a node that the nfet_g5v0d10v5
   switch Mct grounds in dual-tank mode and leaves floating in fallback. The
   tank current source's output is made of narrow fingers, so that its own
   0.21 pF alone leaves the resonance well above 2·f0 in fallback. Mct is in
   vco_core rather than the drawn bank, because the node that it switches
   belongs to the drain coil's centre tap, which is no port of the bank. The
   core has a mode port for it. The vco bench (cells of commit 94f832e)
   reads the fallback peak at 1.274, 1.233 and 1.331 of 2·f0 and the
   fallback impedance at 2·f0 at 0.339, 0.325 and 0.395 of the dual-tank
   value at tt, ss and ff, with no common-mode peak within 0.85 to 1.15 of
   2·f0 or of f0, and the drain second harmonic 3.10, 2.97 and 2.86 times
   larger in dual-tank mode.

2.18 Second common-mode resonance on the gate coil's centre tap
   With the gate coil's centre tap straight on vg_osc, the filter capacitor
   of vg_osc closes a common-mode resonance with the coil_s halves near
   2·f0, which stays in place when the drain side is detuned. An AC run of
   the final tt core in band 2 at its operating point (the vco bench's probe
   deck with its AC run alone), with Rgct shorted, reads a fallback peak of
   18.9 Ω at 6.92 GHz (0.86 of 2·f0) and moves the dual-tank even mode to
   1.123 of 2·f0. The centre tap now reaches vg_osc through Rgct (1.5 kΩ,
   under the 7 kΩ rule), which leaves one fallback peak at 10.3 GHz and the
   dual-tank even mode at 1.004 of 2·f0.

2.19 Cp midpoint bias as a noise source
   The 50 kΩ that held the floating Cp midpoint at vdd was the largest
   single source of the vco_noise bench at ss in dual-tank mode (−118.7
   dBc/Hz), because the midpoint moved the frequency by 43 MHz/V. XRcpm is
   now about 5 kΩ (res_high_po, l = 4.0 µm), still far above the midpoint's
   reactance at 2·f0, and Cp is smaller. The vco_noise bench reads the
   midpoint's frequency gain as 0.30 MHz/V at tt and −0.87 MHz/V at
   ss_105C_1v71, and the Cp midpoint bias at −159.1 dBc/Hz at tt and −157.8
   dBc/Hz at ss_105C_1v71 in dual-tank mode. The bank bench reads the load
   that it puts on the even mode as 152 µS a side at 8 GHz at tt (137 to 171
   µS over the corners, extracted bank), and the dual-tank even mode holds
   at 0.985 to 1.045 of 2·f0 in the band nearest 4 GHz.

2.20 Chord gain that tap spacing does not linearise
   The proportional chord over vcm ± 0.4 V read 12.5% under the local gain
   at vcm in band 2 at tt (schematic oscillator, extracted bank). Spreading
   the three taps from 0.32 V to 0.36, 0.40 and 0.43 V apart moved it only
   to 12.8, 12.4 and 10.5% under. The gate swing reaches each varactor
   through its MIM divider at about 0.5 V, which smears every pair's C-V
   over about ±0.7 V, wider than the tap spacing. A smaller divider ratio
   (MIM 10 µm, 62 units a varactor) read 4.8% under, but k_vp fell to
   117 MHz/V and the varactor load on vtune_p doubled. The trim now works on
   the gain that the loop sees: the chord reads 0.86 to 0.90 of the local
   gain over the corners, so the pump reference is scaled by 0.885
   (cells/bias.sp), and row vco_kvp_trim holds the chord over 0.885 times
   the local gain within 5%.

2.21 Tuning path above the core
   At tt the varactor gate bias (−121.7 dBc/Hz), the bias ladder (−121.8)
   and the well feeds (−122.4) summed 5 to 7 dB above the core's sources.
   The integral varactor carries the largest FM gain (about 118 MHz/V a
   gate), so its 1.9 kΩ gate resistors and the ladder tap they share set
   most of it. The well feeds are now 50 Ω, since the well of a floating
   pair is a ground for the odd mode. Each ladder tap reaches its varactors
   through 0.9 MΩ and 10 or 20 pF, because no current flows into a varactor
   gate, and the ladder itself runs at 20 µA instead of 0.9 mA. The gate
   bias resistors are halved. The vco_noise bench then reads the tuning path
   3.0 dB under the core at tt and 3.1 dB under at ss_105C_1v71 in
   dual-tank mode (schematic oscillator, extracted bank, single bench runs).
   Halving the gate resistors costs swing: the drain fundamental fell from
   2.12 to 1.77 V at tt and from 1.63 to 1.09 V at ss_105C_1v71, where the
   tank current is now 8.7 mA (5.10), the gate lead rose from 18 to 22°, and the drain
   no longer clips at ss_105C_1v71. The phase noise at 1 MHz still improved,
   from −116.1 to −117.9 dBc/Hz at tt and from −115.0 to −116.7 at
   ss_105C_1v71.

2.22 Range re-centred for the crossings
   The tt bands ran from 3.508 to 4.157 GHz (ratio 1.185), and the
   crossings move the ends by up to 6.9% against tt. Both coils are scaled
   by 0.923 with their series resistance, so each keeps Q 10.0 at 4 GHz
   and the gate gain and the even mode keep their ratios, and the integral
   varactor grows from 95 to 107 units with its MIM, so the span grows and
   the divider ratio holds. The tt bands run from 3.626 to 4.321 GHz (ratio
   1.192), and the least k_vi over the bands is 125 MHz/V at ff_n40C_1v89
   (vco bench, extracted bank).

3. Dividers and buffers
-----------------------

3.1 CML divider stuck at balance
   div_cml stayed at its balanced state and never divided. With a symmetric
   netlist and drive nothing breaks the tie, and the hold pair had gm·R below
   one at ss. The hold pair was widened (the latch now free-runs with no
   clock at every corner), the clock bias raised to 0.7·vdd, and one wire
   estimate made 0.2 fF larger.

3.2 CML tails in triode
   The div_cml tails sat at 0.19 V at ss and delivered 0.65 mA instead of
   0.9 mA, because the W=10 clock pair needed 0.9 V of drive. The clock
   devices are W=16 and the clock bias is 0.7·vdd.

3.3 Quadrature in mismatch
   Quadrature error reached 8 to 10° in fixed-seed mismatch samples. The
   first cml2cmos had a 2/0.15 input pair and minimum inverters, and the
   first ctree_stage used kit clock cells with 0.42 µm pull-downs. A 6/0.3
   pair, a larger self-biased inverter and a tree of two inv_4 cells bring
   the worst of 20 samples to about 4°. The self-biased inverter still turns
   its threshold offset into duty error, about 0.4% per 10 mV, which is the
   largest remaining term.

3.4 Stretched duty in the clock tree
   ctree_stage with clkbuf_4 stretched the 2 GHz high time to 53.5 to 55%
   because of its small inner stage. Two inv_4 cells hold 49 to 53% at the
   far end of the wire.

4. Detector, pumps and filter
-----------------------------

4.1 Starved reset delay
   A reset delay with a kit inverter starved from a vdd/3 bias was meant to
   cancel the corner spread, but it spread 2.2 times from ff to ss against
   2.0 for plain gates. It was dropped. The reset pulse (253 ps at tt, 343 ps
   at ss) is still above its 250 ps budget.

4.2 Window flags set in lock
   late and early both read 1 in lock, because the kit dfxtp_1 needs about
   90 ps of setup and the delayed clock sampled the pump states before they
   switched. Two buffers and two inverters in the clock path move the
   sampling point to about 100 ps after the pump edge.

4.3 Pump charge at zero phase
   The proportional pump sank about 14 fC a cycle at zero phase. Its PMOS
   steering switches were standard pfet_01v8, whose high threshold left them
   conducting only below about 0.2 V of upb. They are pfet_01v8_lvt at
   L=0.35, with nfet_01v8_lvt W=12, and the offset fell to about 10 fC. The
   loop still locks with fb about 35 to 50 ps late.

4.4 Detector gain near zero
   Charge against phase had a slope of 1.7 times the pump current within
   40 ps of zero, because the dump node swung 70 mV and slow detector edges
   stretched the wider pulse. A 2 pF dump capacitor (0.5 pF in the integral
   pump) and strong output gates bring it to about 1.2 times.

4.5 Integral pump mismatch at ff
   cp_int missed the 5% match at ff_n40C_1v89 (5.8% at 1.5 V), because a
   single L=2 sink moves about 8%/V. Stacked sink units give 3.7% at every
   corner.

4.6 R_p switch resistance
   A transmission gate of standard devices in series with R_p measured
   1.3 kΩ at 1 V. It is an nfet_01v8_lvt W=16 with a small pfet, about
   0.4 kΩ, and the resistor was shortened to keep 10.7 kΩ in all.

4.7 Slow integral presets
   The integral presets settled within 1 mV in 330 to 450 ns, not 64 ns,
   because charging C_i dragged vcm and its 20 pF through ladder taps of
   about 5 kΩ. v_lo, v_mid and v_hi now have a ladder of their own, both
   ladders run at about 300 µA, and the integral preset gates are three times
   wider. The presets settle in 43 ns (tt), 61 ns (ss) and 34 ns (ff).

4.8 Static phase error from the switch drivers
   In lock the detector held 27 to 40 ps of static error. Each pump had one
   break-before-make edge, so its sum node floated and its charge went to
   the output. Each steering pair is now driven by an aligned complementary
   pair through balanced inverters, with the down drivers 1.5 times the up
   drivers and local drivers inside cp_prop. Note that in lock only the
   integral pump's net charge must vanish, so at Ki 16 every 0.25 fC a cycle
   is 12 ps of error.

4.9 Dump follower off the output
   The integral pump's dump follower sat +9, -5 and -18 mV from the output
   at 0.6, 0.9 and 1.2 V, about -4 ps of offset per mV with 80 to 300 fF on
   the sum nodes. A two-stage follower of opposite five-transistor stages
   erred by tens of mV near the ends of the range (100 to 270 ps of offset)
   and once settled at 1.43 V instead of 0.9 V. The follower is a
   native-NMOS folded-cascode two-stage buffer, within 0.34 mV over 0.3 to
   1.5 V at every corner. The static error at vdd/2 is now +0.8, -4.2 and
   +4.1 ps at tt, ss and ff.

4.10 Integral pump mismatch at a low code
   At Ki 1 the integral pump mismatched by 7.4% at ss_105C_1v71, because the
   off PMOS enable switches leaked 37 nA at 105 °C. The enables are
   high-threshold devices, and the worst mismatch is 3.7%.

4.11 Reset pulse spread over the corners
   Plain gates spread the reset pulse 1.63 times from ff to ss, and RC
   delays do not help, because res_high_po and MIM both run high at ss. A
   delay starved from a local beta multiplier stayed flat in current but
   charge sharing set the delay anyway. A high-threshold pull-up stage with
   nand4_2 reset gates spreads 1.56 times, and the pulse is 184, 243 and
   156 ps at tt, ss and ff.

4.12 Window flags at zero phase at ss
   With the shorter reset pulse late was set at zero phase at ss, because
   the clkdlybuf4s18 cells slowed 1.65 times while the detector path slowed
   1.3 times. Each flip-flop now samples the other input through five inv_2
   stages, and the thresholds are +90/-105, +122/-133 and +75/-90 ps.

4.13 Slow feedback edge at the detector
   The whole transistor loop (make loop-whole, schematic) settled with a
   mean phase error of 29.3 ps at tt_27C_1v80 in dual-tank mode, against
   6.4 ps in the settling run of the two-run form and the 12 ps row. The
   extra error acted on both pumps in proportion to their gains, so it was
   a timing skew at the detector, not a pump mismatch: fbi came straight
   from the div4 flip-flop and rose in 221 ps (10 to 90%), while ref and the
   behavioural feedback of the settling run arrive through clkbuf_2 cells.
   div4 now drives fbi and fbq through clkbuf_2, and fbi rises in 108 ps
   with the detector and logic loads.

4.14 Proportional pump leakage at ff and 105 °C
   At ff_105C_1v71 the proportional pump missed the 5% match by reading
   15.9%. No device left saturation within 0.5 to 1.3 V. The off enables,
   standard PMOS with 1.2 to 1.3 V across them, leaked about 70 nA a unit,
   so a one-unit up current read 11.1 µA against 6.2 µA down. The enables
   are now high-threshold devices, as in the integral pump (4.10), and the
   worst match over the sign-off corners and the crossings is 3.8%.

4.15 Integral pump match at ss and −40 °C
   At ss_n40C_1v71 the integral pump read 5.4% at 1.5 V. Its hvt enables
   reach a 1.15 V threshold there and leave the sources 0.55 V, against
   1.15 V on the bias diode, so up ran 2.5% low. Three copies of an enable
   under the diode were tried (blocks bench and own decks at that
   crossing): an hvt copy gave 3.3% but moved the detector offset from
   −0.9 to −5.9 ps, which had rested on that mismatch, a standard copy
   gave 3.7% and −5.0 ps, and an lvt copy gave 4.7% and −2.6 ps. The lvt
   copy is kept. It moves up by 0.1% at tt, and every other corner reads
   at most 4.1%.

4.16 Reset pulse at the cold slow crossing
   The reset pulse is 264 ps at ss_n40C_1v71 against 152 ps at
   ff_n40C_1v89, a spread of 1.74 that the 150 to 250 ps window cannot
   hold. At ss the PMOS pull-ups slow at −40 °C while the NMOS stages
   speed up, and the output-gate pull-up (1.65 times) and the hvt pull-up
   (1.48 times) spread most. Three changes were tried on own decks: a
   standard pull-up spread 1.78 times, lvt output-gate pull-ups moved both
   ends together (238 and 137 ps), and an hvt pull-up twice as wide spread
   1.32 times but cut the pulse below the delay of the aligned pair and
   drivers and moved the offset to −8.3 ps at ss_105C_1v71. The detector
   is unchanged. A fix needs a delay element that spreads less than about
   1.6 times without shortening the pulse; the kit's passives spread 1.25
   (MIM) to 1.34 (res_high_po) times and are high at ss (4.11).

4.17 A pump mismatch that the spur row passes
   With the proportional pump's source diode at four units instead of
   eight, every source carries about twice the current of its sink, yet the
   spur bench at ss_105C_1v71 read -44.7 dBc against -51.1 (vtune_p ripple
   12.8 mV against 6.2 mV, schematic). The loop locks where the integral
   pump balances, so the proportional pump's excess charge flows only
   while both pumps are on, about 244 ps a cycle at ss. Halving every pump
   unit moves the spur by about 6 dB in the same way. The pump fault of
   signoff/pll.toml therefore swaps the inputs of the proportional pump's
   dump buffer, which leaves the dump node near 1.5 V with vtune_p near
   1.0 V, so the sum nodes jump at every steering edge: the spur bench reads
   a ripple of 39.7 mV and -34.9 dBc at ss_105C_1v71, against the -40 dBc
   of the row spur_bench.

4.18 Third pole below its place
   C_p (0.39 pF) was sized for 0.1 pF of varactor load, while the
   proportional varactors load vtune_p with 0.66 to 1.15 pF, so the pole
   sat near 3.8 times the crossover and the phase margin at 66 to 69°. No
   C_p is drawn now, and the varactor load is the pole's capacitor. The
   model bench at tt reads the pole at 15.9 MHz, 6.2 times the 2.58 MHz
   crossover, with a phase margin of 72°. The plan's 8 times needs R_p
   lower and the pump unit higher in the same ratio, which this revision
   does not do. The detector and pump benches model the varactor loads as
   MIMs of 0.88 and 0.85 pF, as the model bench measured them at tt before
   the range was re-centred, instead of 0.17 and 0.34 pF.

4.19 Static phase offset near its budget at ss
   The settled loop at ss_105C_1v71 locks with a mean phase error of
   11.5 ps against the 12 ps of row phase_offset (6.2 ps on the cells
   before this revision). The loop bench books about 28 nA of charge on
   vtune_i beyond the pump tables in band 6, which the integral pump (Ki 24,
   27 µA) must balance with about 9 ps of phase. Neither of this revision's
   loop changes moved it: with the pump reference back at 0.149 vdd the
   offset read 11.45 ps, and with C_p back in the filter 10.53 ps (loop
   bench, ss_105C_1v71, single runs). The larger integral varactor and the
   band now chosen carry the leak.

5. Bias
-------

5.1 Pump reference overshoot
   The first pump reference (NMOS-input OTA, PMOS forcing device, Miller
   capacitor on the forced node) dragged the forced node to −0.9 V at enable
   and overshot I_u to 2.4 times. A PMOS-input OTA at 0.27 V driving an NMOS
   follower, with the dominant pole on the OTA output, starts from an off
   follower.

5.2 OTA tail out of headroom
   A low-threshold PMOS pair at 0.4 V put the OTA tail at 1.13 V, so the
   output-side device went into triode and I_u read 6 to 19% low. The input
   was lowered to 0.27 V, the pair sits in its own well, and the follower is
   nfet_01v8_lvt.

5.3 Precharge that never released
   The iref_cp precharge never released at ff_n40C_1v89 when its pull-up was
   made stronger, because its sense device had a threshold 66 mV above the
   pump diode's. The sense device is now a copy of the diode fed by a
   twentieth of its current.

5.4 Slow reference divider
   A 1 pF filter on the 46 kΩ reference divider held vref at 87% of its
   value 100 ns into a cold start at ss. The filter was cut to 0.25 pF.

5.5 Slow pump reference start-up
   The pump reference rose in 0.4 µs, overshot by 30% and settled in about
   0.8 µs, because 6.25 µA charged about 8 pF of mirror gates and the
   precharge stopped at a twentieth of a unit. The reference now runs at
   four units, a 100 µA precharge from the core is released at 90% of a unit
   by a copy of the reference, and the pump pbias diodes carry 8 and 16
   units. It settles within 1% in 0.201, 0.266 and 0.157 µs at tt, ss and
   ff (model bench, CI run of 2026-12-22); the ss figure is 16 ns over the
   0.25 µs budget and is carried into the model's lock time.

5.6 Bias noise in the tank current
   See 2.13.

5.7 Pump reference kicked by the pump bias
   The pump reference settled in 0.266 µs at ss_105C_1v71, against the
   0.256 µs of the BIAS state. The reference loop itself had settled at
   about 0.1 µs. The pump cells' own pbias came up about 60 ns later, and
   their sink drains, pulled to ground meanwhile, rose 0.8 V and lifted
   iref_cp by 25% through the gate-drain overlap, which the four-unit diode
   returned with a 25 ns time constant. The reference now runs at eight
   units (a second R_p copy, two follower fingers, an eight-unit copy and a
   second diode), with a time constant of about 15 ns, and settles in
   0.221 µs at ss (blocks bench, schematic).

5.8 Slow start-up leg
   The beta multiplier took 29 ns from en to its NMOS rail, because the
   l = 10 µm start-up pull-up carried only 0.8 µA at ss. At l = 3 µm it
   carries 3 to 5.5 µA and kicks the core within 10 ns. With 5.7 the pump
   reference settles in 0.126 to 0.220 µs over the sign-off corners and the
   crossings, and no DC level of the cell moved in its sixth digit.

5.9 Tank reference follower out of headroom
   The first tank reference sank its follower current straight into the
   tank mirror's diode, Xtank_dio. At ss_n40C_1v71 that diode needs about
   1.48 V of Vsg, so tank_gate sat at 0.23 V, the follower went into
   triode and the forced node stayed at 0.220 V against a reference of
   0.255 V. The follower now feeds a diode of long PMOS fingers (1.30 V at
   that corner), whose copies drive the replica and an NMOS turnaround into
   Xtank_dio.

5.10 Tank current spread of a long forced resistor
   With four R_p-sized copies (w = 0.35 µm, l = 9.8 µm) as the forced
   resistor, the tank current at rest read +19.4% of tt at ff_n40C_1v89,
   where low passives, -40 °C and 1.89 V all raise VDD/R. The body of
   res_high_po spreads about 14% and has a temperature coefficient of
   +514 ppm/K, while the contact heads spread 12.5% with none. Two short
   segments (l = 0.52 µm), about half head resistance, bring the same
   corner to +17.2% and ss_105C_1v71 from -15.4% to -13.8% (schematic).

5.11 Temperature coefficient of res_xhigh_po not simulated
   A res_xhigh_po segment in the tank reference divider was meant to give
   the divider ratio a positive temperature coefficient. The kit models its
   body as a voltage-dependent resistor expression, and in ngspice its
   resistance did not move between -40 °C and 105 °C (88.5 kΩ at
   ss_n40C_1v71 and ss_105C_1v71), so the model gives no such coefficient
   to design with. The divider is all res_high_po.

6. Benches
----------

6.1 Converged operating point rejected
   The vco bench failed at ff_n40C_1v89 on "Warning: singular matrix",
   which ngspice printed during gmin stepping before source stepping
   converged. The deck runner had counted that warning as an error. It now
   fails only on errors, aborted runs and failed measures, and the oscillator
   decks give starting guesses for the bank switch nodes.

6.2 Drift below the printed resolution
   In steady state the loop repeats its time steps each reference cycle, so
   the drift between windows reads about 4e-11 ps, which signoff took for a
   figure without its unit prefix. The loop bench lists phase_drift_ps as
   printed.

6.3 Tuning read from unsettled varactor bias
   The stepped tuning run read band 7 at 0.9 V about 7 MHz low, because the
   varactor gate nodes and vcm settle over 5 to 26 ns after each step. The
   bench now ramps vtune_i once per band and mode and places each timed
   window at the static voltage that it represents.

6.4 Even mode read at the running bias point
   An AC run at the running bias point picked up a common-mode resonance
   driven by the active pair. The even mode was then read from the passive
   tank with the bias disabled, which placed it about 4% low against the
   tank that the pair actually loads (2.15). It is read again at the
   operating point, with the bias on and the pair carrying the tank
   current (6.14).

6.5 Start kick that moved the gate bias
   A gate kick not centred on the bias pulled vg_osc away for about 40 ns,
   since its 2.3 pF is charged by 25 µA. The start lines now kick the gates
   symmetrically about the expected bias.

6.6 Kicks that read as nonlinear
   The impulse-sensitivity runs failed their halving check at ss (0.1 and
   -0.09 at the drains). Each kick left its net charge on the centre tap and
   the gate bias node, which was still returning when the next kicks came,
   and a 0.1% period offset stacked the d1 and d2 kicks on one phase. Each
   kick now draws its charge back over two cycles, kicks are 8 cycles apart
   in phase order, and the fit fails on a phase gap.

6.7 Behavioural divider delay
   A lossless line as the divider delay forced sub-picosecond steps and
   moved the settled offset from 20.7 to 51 ps. The delay is a first-order
   lag on the tuning, which has the same phase within the loop's band.

6.8 Edges off the breakpoints
   A PULSE source changed by alter mid-run gets no breakpoints, so at 50 to
   200 ps steps its edge moved by ±9 ps, and a smooth B-source feedback
   edge jittered by several picoseconds. The settling run places the
   reference at fixed times and the behavioural feedback is an XSPICE square
   whose edges fall on breakpoints; results then agree within 1 ps from
   5 to 200 ps steps.

6.9 Charge per cycle at a coarse step
   The pump charge per cycle at zero phase was off by up to 40% at 20 to
   50 ps maximum steps. The charge runs use 5 ps.

6.10 Start-up ringing in the reference run
   Trapezoidal ringing on the sensed reference current kept the start-up
   run from reading a settled value at every corner. That deck uses gear
   integration.

6.11 Band ramp that stopped short at ff
   The loop bench's band ramps ran 0.15 V beyond the three search points,
   but the equivalent tuning voltage lags a ramp by up to 0.1 V, and at
   ff_n40C_1v89 the last window read 1.142 V against the 1.145 V point, so
   the bench stopped. The ramps run 0.25 V beyond the points.

6.12 Detector latched at the operating point
   With ref and fbi both low the detector's latches are bistable. In the
   transistor run of the loop bench at tt_27C_1v80 in fallback mode the
   operating point came up with down on, which pulled vtune_p from 0.88 to
   0.12 V before the first reference edge, and the 250 ps step read a
   397% correction and a 229% model error. The settling and transistor
   decks now start both latches clear with an .ic.

6.13 Start kick about an estimated gate bias
   The oscillator decks kicked the gates about a gate bias taken from a
   table of process and temperature. With fast devices and high passives
   at −40 °C the bias cell gives 1.039 V against the table's 1.113 V, and
   the 2 MΩ filter held vg_osc at the table value for microseconds. The
   pair then ran in triode at 5.5 mA, the oscillation died in bands 5 to
   15, and the bench timed zero crossings of the residue, which read
   11.2 GHz. The kick is now centred on the operating point of vg_osc in
   the same deck, a timed window whose drain swing is below 50 mV fails the
   bench, and the terminal stress is read only while vtune_i lies within
   the supply (the ramp ran to 1.85 V, past the 1.71 V supply, and read
   1.01 times vdd across an integral varactor at ss_lowrc_105C_1v71).

6.14 Waveform figures from unsettled or mismatched runs
   The probe had no swing floor or settling check, probed each mode in its
   own band, counted every instant below 0.2 V as clipping and read the
   even mode with the pair off (6.4). A probe window now fails under 0.2 V
   of differential drain fundamental or when its two halves differ by more
   than 2%, both modes are probed in the dual-tank band nearest 4 GHz, the
   clipping time counts only while the pair device conducts in triode, and
   every common-mode run is made at the operating point with the pair
   carrying the tank current. Booleans integrated over the 5 ps time points
   read the share about 0.004 high in band 4 at tt (0.1175 against 0.1138
   from crossings interpolated between the points).

6.15 Centre-tap switch booked as the pair
   The vco_noise bench booked every device whose path began with xv.xcore.xm
   as the cross-coupled pair, so the new centre-tap switch Mct landed in the
   pair's group (−123.98 dBc/Hz at tt against −124.05 for the pair alone),
   and a negative channel noise of Mct would have stopped the bench, since
   only the bank's transistors had a probe for the 4kT·gds replacement. The
   pair is now matched by its two instance names, Mct has a group of its own
   in the core family, and every transistor of the core outside the pair
   gets a probe. Mct reads −142.1 dBc/Hz at tt and −140.8 dBc/Hz at
   ss_105C_1v71 in dual-tank mode, and its channel noise is positive at
   both, so nothing is replaced.

6.16 Drain kicks in the start-up drift
   The drain fit residual of the model bench's noise stage read 0.62 in
   dual-tank mode and 0.59 in fallback at tt_27C_1v80 (band 6, vtune_i
   0.893 and 0.846 V, plan of 16 kicks a site, working tree of 36e9623),
   and the half kicks read 0.81 of the full ones. The drain kicks came
   first, from 6 ns on, while the run still settled from its start levels.
   In a run of the same deck without kicks the period sat 1593, 374, 85,
   24 and 10 fs off its settled value in the first five 8-cycle blocks,
   and the drift spline, with a knot every 24 crossings, could not follow
   it. Read at the kick times by the same fit, that run showed steps of
   104 fs rms at the drain kicks (the first two -224 and -301 fs) against
   137 fs rms for the real ones, and 0.9 fs at the gate kicks, which came
   later. Kicks of twice the charge read a drain residual of 0.38, as
   expected of an error that does not scale with the charge. With a knot
   every 12 crossings the same kick run reads a drain residual of 0.03.
   The kicks now start at 10 ns, and the spline has a knot every 16
   cycles.

6.17 Kick response set by the time step
   The same kick run at 100, 200 and 400 steps a cycle (tt_27C_1v80,
   dual-tank, band 6) gave per-kick phase shifts that differ, per unit
   charge, by 21 and 23 fs rms (drain and gate) between 100 and 400 steps
   and by 4.2 and 4.7 fs between 200 and 400, against steps of 82 and
   45 fs rms. The difference goes with the square of the step. At 100
   steps, kicks of twice the charge read the same within 3 to 4 fs per
   unit charge, so the error lies in the simulated response, not in the
   readout, and a larger kick does not help. Gear integration of order 2
   is worse (20 fs at 200 steps, 67 to 79 fs at 100), triangular kicks of
   10 ps change nothing (18 to 21 fs between 100 and 200 steps), and
   quintic instead of cubic crossings move the readings by 0.1 fs at 200
   steps. Kick sources of zero charge, which keep every breakpoint, read
   the same floor as no kicks at all, 1.9 fs at the drain and 1.0 fs at
   the gate. The gate residual reads 0.23, 0.07 and 0.06 at 100, 200 and
   400 steps, for 181, 309 and 692 s of CPU. The kick runs stay at 200
   steps. Shifting every kick by one period moves the readings by 0.3%,
   so the error at 200 steps is a fixed function of the kick phase.

6.18 Kick size against the readout floor
   Per unit charge, kicks of 4 times today's charge (40 fC at the drain,
   20 fC at the gate) read within 3.6 fs (2%) and 1.0 fs (1%) of kicks of
   twice the charge (tt_27C_1v80, dual-tank, band 6). The kicks are now
   20 fC at the drain and 10 fC at the gate, whose shifts of 165 and 90 fs
   rms stand far above the floor of 6.17. The gate's half kicks read 1.09
   to 1.12 of the fit at one, two and four times the charge alike, which
   is no nonlinearity but the node asymmetry of the readout (6.22).

6.19 Readings before the phase settles
   Drain kicks 48 cycles apart, read against the run without kicks
   (tt_27C_1v80, dual-tank, band 6), ring for 4 or 5 crossings and then
   move a further 8 to 14 fs, on shifts of 35 to 136 fs, at 0.7 to 0.85 a
   cycle. Read on crossings 5 to 8, as before, they were 3 to 12 fs off
   the value 12 to 16 cycles after the kick. The fit now carries for each
   site the decay of the disturbed amplitude, charge * a(phase) *
   0.73^cycles, with a() a Fourier series of two harmonics and 0.73 the
   exp(-pi/Q) of coils of Q 10, and it reads from the third cycle after
   each kick. Eight kicks of the new plan placed 36 cycles apart (a scratch run)
   give the reference: the new readings differ from their values 12 to 16
   cycles after the kick by 10% of the ISF's rms, kick by kick, against
   22 to 25% without the decay term. A second, slower decay (0.85 to 0.93
   a cycle) brought the fit residual down to 0.01 but moved the readings
   by 0.4 to 5 times the ISF's rms from the reference, so it is not used.

6.20 No room elsewhere in the noise stage
   A slow run at a 10 ps step instead of 5 ps costs 74 s instead of 121 s
   but turns the tank current gain from 1.13 to -2.21 GHz/A and the phase
   noise at 1 MHz from -118.21 to -115.88 dBc/Hz (tt_27C_1v80, dual-tank,
   band 6, kick samples of the same run). At 2.5 ps the gains stay within
   5% and the phase noise reads -118.28 dBc/Hz, so 5 ps is needed and
   enough. Without the divider and its buffers the kick run costs 167 s
   instead of 309 s, but the period moves from 249.05 to 247.45 ps and the
   drain ISF's rms from 2.17 to 2.76e11 rad/C, so the divider stays. The
   .noise runs take 1 to 2 s (pair) and 10 to 16 s (network) a mode.

6.21 Kick signs that followed the bias tails
   A first plan of 40 full and 6 half kicks a site, 6 cycles apart, drain
   and gate alternating, with the sign turning every second kick of a
   site, read drain and gate residuals of 0.11 and 0.12 in dual-tank mode
   at tt_27C_1v80 (a scratch run of noise.analyse). The readings were off by 20 to 30 fs against
   the sign of the kicks 12 cycles before: each kick's slow bias tail,
   which follows its charge, added up over two kicks of one sign. The sign
   now turns with every kick of a site, on nodes in the order 1, 2, 2, 1.
   The fallback run of that plan failed its gap check (0.50 rad), because
   its period came out at 249.013 ps against the 248.985 ps that the
   trapezoidal correction predicted from the slow run's 249.294 ps (the
   correction held to 4 fs in dual-tank mode). The phase comb now laps
   itself by 0.15 cycles.

6.22 Second node read half a cycle off
   With the sign turning every kick (a scratch run at tt_27C_1v80) the residuals
   read 0.09 and 0.13 in dual-tank mode and 0.08 and 0.10 in fallback. Each
   node fitted alone read 0.03 to 0.06, but d1 and d2 (g1 and g2) differed
   by 10 to 15% of the rms in their mean and in sin(phase), while the
   differential waveform is symmetric within 0.00015 of a cycle. Read on
   rising crossings only, a kick on the second node is read half a cycle
   off its mirror image on the first, and the decay that is still running
   reads differently. The fit now takes rising and falling crossings, with
   an offset for the falling ones, and the same run reads 0.016 and 0.026
   in dual-tank mode and 0.044 and 0.051 in fallback, with the node
   difference within 0.03 and half-kick ratios of 0.98 to 1.06.

6.23 Crossings inside the kick pulse
   The plan of 6.22 read drain and gate residuals of 0.17 in dual-tank mode
   at ss_105C_1v71 and half-kick ratios of 1.18 and 0.80 in fallback (scratch
   runs, band 6, vtune_i at vdd/2). Almost all of the residual sat on the
   two kicks nearest a zero crossing (0.5 and 0.9 of the rms). A kick's
   pulse starts 3 ps before its time, so a crossing within those 3 ps
   already carried part of the kick but was read as one before it. A
   crossing up to 4 ps before a kick's time now counts as the kick's first
   and is left out, and the decay is still counted from the kick's time.
   Read again, the same waveforms give residuals of 0.016 to 0.039 and
   half-kick ratios of 0.98 to 1.06 at tt_27C_1v80, ss_105C_1v71 and
   ff_n40C_1v89 in both modes.

6.24 Flicker corner from a garbled drain ISF
   The flicker corner read 444 kHz in dual-tank mode and 250 kHz in
   fallback at tt_27C_1v80 (16 kicks a site, model bench), the opposite of
   what a tuned even mode should give. Nearly all of it was the pair's
   flicker, whose effective ISF is the cycle mean of ISF * sqrt(S_flicker).
   The drifting drain samples of 6.16 gave the drain ISF 4th to 6th
   harmonics of 1.0 to 1.6e11 rad/C, where the new readout finds 0.02 to
   0.04e11, and they lifted that mean from 1.09 to 4.28 (units of 1e-11) in
   dual-tank mode. The new plan reads 33 and 38 kHz at tt_27C_1v80, 33 and
   60 kHz at ss_105C_1v71 and 38 and 21 kHz at ff_n40C_1v89 (dual-tank and
   fallback). In every case the fundamental term of that mean (-2.0 to
   -3.5) is partly cancelled by the second-harmonic term and by the mean
   through the centre tap. The even mode raises the drain ISF's second
   harmonic (0.71 to 0.93e11 rad/C against 0.23 to 0.40e11 in fallback),
   whose term cancels more (0.74 to 1.13 against 0.17 to 1.06), but it also
   lowers the tank current gain (1.13 against 3.16 GHz/A at tt_27C_1v80),
   so the centre tap cancels less (0.50 against 1.45). With the
   common-mode impedance at 2 f0 peaking at 37 ohm, the even mode cannot
   remove the fundamental term, and the two modes end within a factor of
   two of each other. The corner is a difference of terms. A 3% change of
   the drain ISF (6.23) moved it from 19 to 38 kHz in fallback at
   tt_27C_1v80, so it is known to about a factor of two.

6.25 Kick runs over their former cost
   The plan of 40 full and 6 half kicks a site, 6 cycles apart, costs 577
   and 593 s of CPU for the kick runs in dual-tank mode and fallback at
   tt_27C_1v80 (scratch runs of noise.analyse on the working tree of 36e9623), against 333 and 325 s for the former plan of 16
   kicks a site run in the same hour on the same cores (309 and
   305 s on a lighter machine). At ss_105C_1v71 and ff_n40C_1v89 the kick
   runs cost 636 and 618 s and 562 and 644 s. Neither a coarser step
   (6.17), a coarser slow run (6.20) nor the .noise runs leave the room. A
   plan of 20 full and 4 half kicks a site, read the same way, costs 338
   and 329 s and reads residuals of 0.016 and 0.022 (dual-tank) and 0.011
   and 0.024 (fallback) with half-kick ratios of 0.93 to 1.04 at
   tt_27C_1v80 (scratch runs), but it fits 13 coefficients from 20 samples.

6.26 Four harmonics and 28 kicks a site
   The plan of 6.25 fits six harmonics, whose fifth and sixth read about
   1% of the drain ISF's rms. Fitting four harmonics (nine coefficients)
   needs 27 kicks a site for three samples each. A plan of 28 full and 4
   half kicks a site read drain and gate residuals of 0.016 to 0.051 and
   half-kick ratios of 0.88 to 1.10 at tt_27C_1v80, ss_105C_1v71 and
   ff_n40C_1v89 in both modes (band 6, vtune_i of the lock at tt and vdd/2
   at ss and ff, scratch runs of noise.analyse), with the phase noise at
   1 MHz within 0.1 dB of the six-harmonic plan at every corner and mode,
   for kick runs of 320 to 382 CPU-seconds against 562 to 644. The lowest
   ratio, 0.877 on the gate in fallback at tt_27C_1v80, came from only four
   half kicks, so the plan takes eight: 28 full and 8 half kicks a site
   read 0.91 to 1.06 at tt_27C_1v80 and 0.96 and 1.03 in fallback at
   ff_n40C_1v89, residuals of 0.021 to 0.050, and kick runs of 362 to 397
   CPU-seconds. Taken.

6.27 Kick spacing of 5 and 4 cycles
   The kick runs were tried 5 and 4 cycles apart instead of 6, with the
   plan of 6.26 and the readout unchanged (scratch runs of noise.analyse
   on the working tree of 1c9ee41, band 6, vtune_i 0.893 and 0.846 V at
   tt_27C_1v80 and vdd/2 at ss_105C_1v71 and ff_n40C_1v89, every spacing
   of a corner run side by side on the same six cores). A kick on the
   second node sits half a cycle off, so kicks of successive slots come
   up to 0.46 cycles closer than the spacing. At 5 they are at least 4.54
   cycles apart, which leaves three crossings read between kicks after
   the six left out, and the schedule and the readout run as they are. At
   4 the closest kicks are 3.54 cycles apart and the readout stops on too
   few crossings around the kicks, so those runs delayed by a whole cycle
   every kick that came less than 4 cycles after the one before. Rounding
   also delayed some kicks that were exactly 4 cycles apart, which added
   17 to 49 cycles a run.

   At 5 cycles the residuals (0.021 to 0.064) and half-kick ratios (0.95
   to 1.07) stay well inside their limits, but the readings move. The
   ISF's rms rises by 1 to 10% at the drain and 9 to 18% at the gate, the
   phase noise at 1 MHz rises by 0.04 to 0.37 dB (over 0.2 dB in dual-tank
   mode at tt_27C_1v80 and ff_n40C_1v89 and in fallback at ff_n40C_1v89)
   and the flicker corner of dual-tank mode at ss_105C_1v71 falls from
   25.6 to 7.2 kHz. At 4 cycles the gate residual reads 0.170 in fallback
   at ff_n40C_1v89, a half-kick ratio reads 0.857, and the phase noise
   rises by 0.38 to 1.49 dB.

   Six kicks a site of the same schedule, placed 36 cycles apart in a run
   at tt_27C_1v80 and read the same way, give the reference. Against it,
   the readings at 6 cycles differ by 7 to 10% of the ISF's rms at the
   drain and 17 to 18% at the gate, kick by kick, and those at 5 cycles by
   21 to 25% and 38%. The error of a shorter spacing is smooth over the
   phase, so the residual and the half-kick ratio do not show it.

   The six kick runs cost 2,550 CPU-seconds at 6 cycles, 2,263 at 5 and
   2,092 at 4. A run at 5 cycles holds 85% of the time points of one at
   6, because the 40 cycles before the first kick and the 8 after the last
   do not shrink. Not taken.

7. Control logic and model
--------------------------

7.1 A search window that counted nothing
   Band 2 read 7 counts instead of about 499, because the condition that
   stops the counter during the trim's division step also applied to the
   search's third window. It applies to TRIM only.

7.2 Calibration pulled by the pumps
   In the model the loop calibrated to band 9 with Kp 55 and vtune_i near
   its rail instead of band 7 and Kp 32. During SEARCH and TRIM the pumps
   ran at Kp 32 and Ki 16 while the feedback was off frequency, so one pump
   was on for half of every beat and moved vtune_p by up to 0.4 V through
   the preset's source resistance. The logic drives kp and ki to 0 until
   ACQUIRE.

7.3 ACQUIRE timeout with the trimmed Ki
   With 54 MHz band steps, the zero at 0.4 times nominal and a 27 MHz
   residual after the search, the trimmed Ki alone timed out at one of eight
   release phases. ACQUIRE runs with Ki doubled, and the worst case locks in
   2.3 µs (DR-16).

7.4 Register writes that cancelled
   Two register writes on successive reference cycles cancelled each other
   in the model's register port. Fixed in the model.

7.5 Tool limits in the RTL
   Icarus rejected a ternary between two enum values and warned on
   part-selects inside always_comb, and Verilator reserves the name before.
   The RTL uses if/else, assigns outside always_comb and another name.

7.6 Proportional gain read from three tuning points
   The loop bench gave the model a proportional-path table from the three
   trim steps alone, and at ff_n40C_1v89 the model differed from the
   transistor run's phase-step response by 23.9% of the step: the
   oscillator gives 133 MHz/V below vcm and 191 MHz/V above it, and a
   straight line through three wide points missed the local slope. The
   staircase decks now add four vtune_p levels at vcm ±0.1 and ±0.2 V, and
   the model error at ff is 11.6% (loop bench, schematic).

7.7 Ripple adders in the window arithmetic
   The stock flow mapped the window arithmetic (edge_step, window_sum,
   trim_step) onto the kit's full and half adders, a ripple carry of about
   26 ns at ss_n40C_1v60 against the 16 ns logic period. With
   ADDER_MAP_FILE left empty ABC maps the arithmetic, and the path routes
   with 0.69 ns of slack.

7.8 Corners mixed in one timing session
   With CORNERS = slow fast, OpenSTA gave clk_logic, the Q of the divider
   flop, the source latency of the other corner, about 1 ns of false skew
   for slow setup and fast hold. The flow then padded hold paths that
   needed none and broke the sequencer's setup. The SDC fixes that latency
   only when several corners share the session, and the final step times
   each corner in a session of its own (flow/corner_slack.tcl), which is
   what the flow bench reads. -min and -max on a source latency act as
   early and late in OpenSTA, so a single value was needed.

7.9 Shared drivers into the logic clock
   ctrl_mode and ctrl_enable drive a short path into a clk_logic register
   and the deep next-state logic at once, and the hold repair gave up with
   RSZ-0064 rather than pad the shared net. A hook before the clock tree
   puts a buf_1 ahead of each clk_logic D pin that a clk_ref register
   feeds beside other loads, so the repair pads that pin alone. insert_buffer
   without -buffer_name crashes in this OpenROAD.

7.10 Read data against a 30% budget
   reg_rdata leaves from clk_logic registers through the read mux 2.6 ns
   after clk_ref at the slow corner and missed a 30% output budget by
   0.27 ns. The SDC now keeps 20% of the reference period (1.6 ns) for the
   reader's own input delay and setup, which passes with 0.12 ns, and the
   register map says so.

7.11 Tuning tables of a lighter oscillator
   The model's tuning tables came from decks of the oscillator with the
   CML divider alone, while in the top level the divider also drives six
   CML-to-CMOS buffers and carries wire estimates. That oscillator ran
   3.3 MHz fast in fallback band 3 at tt_27C_1v80 (4004.15 against
   4000.86 MHz with the buffers, held tuning), so in the transistor run the
   loop sat about 0.1% off the model's curve, and the model's step
   response differed from the transistor run's by 20.8% of the step in
   fallback and 17.0% in dual-tank mode. Every oscillator deck now carries
   the buffers and wire estimates read from cells/pll_top.sp; the clock
   trees, TSPC stages and divide-by-four behind them moved the frequency
   under 1 kHz and stay out. The loop bench at tt_27C_1v80 (schematic,
   extracted bank) then reads 10.8% in fallback and 13.0% in dual-tank
   mode, for 20% more CPU time in that bench (1,725 against 1,432 s).

8. Hard clipping against tuning gain
------------------------------------

The plan asks for a gate gain G of at least 2, a drain held within 0.2 V of
ground for a quarter of the cycle, tuning gains of about 200 MHz/V
(proportional) and 125 MHz/V or more (integral), 8 mA of tank current and
Q 10 coils. Three attempts met some of these and none met all of them. In
each, the tank was re-sized at tt_27C_1v80 and run by the vco bench at all
three corners.

The conflict in numbers: with the varactors on the gates a varactor's
frequency slope per unit of its capacitance is at most about 0.36/(G·A) per
volt, A being the gate amplitude in volts, and the two tuning gains then
take about half of the gate's capacitance budget at A = 0.5 V. The rest is
the clamping pair, so the gate coil must be small, and a small gate coil
gives G near 1. With the varactors on the drains, the gate holds about 85%
of the tank's energy at G = 2, so a drain varactor tunes about five times
less per unit than the same unit on a gate. A larger G also multiplies the
gate coil's and the gate varactors' loss by G² in the drain tank (2.8),
which 8 mA cannot then swing to ground.

8.1 Integral varactor on the drains (DR-13)
   Forty integral units behind 250 fF per drain, Ls 2.97 nH, pair W 100 µm.
   G read 1.93 to 2.03, but the integral gain was 25 MHz/V against 125, band
   15 swung only 0.25 V and the tail was starved to 6.9 mA. Five times the
   drain varactor would have met the gain and lowered the tank Q further.
   Not kept.

8.2 Lower-loss bank switches
   Bank switches at W/C 1.5 (on-Q about 30) and the gates biased at 1.33 V.
   G read 1.35 to 1.57, the proportional gain 160 MHz/V and the integral
   134 and 120 MHz/V, but the drain did not clip and band 15 did not start
   at ss_105C_1v71 (8.9 mS of gm against about 16 needed). Not kept.

8.3 Wider pair
   The pair widened from 100 µm to 200 µm. The drain clipped for 0.22 of
   the cycle in band 0 at tt and 0.28 in band 15 at ff, with G 1.29 to
   1.51, but the proportional gain fell to 111 MHz/V and the integral to
   110 and 97 MHz/V. The wider
   pair was kept (2.9) and the tank re-sized for the tuning gain, which
   brought G back near 1.

The landed core keeps the pair at W 200 µm, Ls 1.33 nH and Lp 2 nH, and
meets the range, tuning and noise rows with G 0.80 to 0.98 and a clipping
fraction of 0 to 0.31 (vco bench, schematic, tt/ss/ff, CI run of
2026-12-22). The rows
vco_clipping, vco_gate_gain and vco_second_harmonic stay open in
signoff/pending with these figures. A way out needs a coil Q above 10, more
tank current than 8 mA, or a tuning gain split that the loop can accept
(a smaller proportional varactor and a larger R_p).

9. Drawn bank
-------------

9.1 Generated devices that never appeared
   The first run of layout/bank.tcl drew nine resistors and nine MIM
   arrays instead of twenty-six and eighteen. Magic refuses to place a cell
   on an exact copy of itself, and every device with the same parameters
   was generated at the origin, where the first copy still stood. Each
   device is now generated at a free spot of its own and then moved.

9.2 Local interconnect under its minimum area
   Magic's full rules flagged 36 pieces of li under 0.0561 µm² at the ties
   of the switches' guard rings to the vss spine: the mcon's own li is
   judged apart from the generated ring below it. A 0.17 by 0.7 µm strip of
   li along the ring now carries each tie.

9.3 Top-plate bar against the bottom-plate straps
   A metal4 bar along the far edge of each MIM array, meant to join the
   top plates, came within 0.06 µm of the generator's bottom-plate straps
   (42 met4.2 and 18 met4.5b errors in Magic, 6 m4.2 and 6 m4.5ab in
   KLayout), and in the single-unit arrays it missed the top plate, which
   stops 0.4 µm short of the edge. A metal4 riser now runs over each column
   of the array, on the line of the generator's top-plate straps, from the
   array's centre out to the tank bus. DRC then read no error and LVS
   matched on the first run.

9.4 Every band lowered by the drawn wiring
   The first extraction (Cp 11.97 µm) lowered the top of the range at
   ss_105C_1v71 from 4.245 to 4.116 GHz in dual-tank mode (vco bench),
   16 MHz above the 4.10 GHz row. The bank's off-state capacitance across
   d1/d2 rose from 293 to 335 fF at tt (bank bench): each switch's
   interleaved source and drain strips add about 0.1 fF per µm of width
   across it (51 fF for band bit 3), and the top-plate risers and buses add
   23 fF from each tank node to ground. The strips keep their metal1, since
   local interconnect alone would add several hundred ohms to each finger,
   which a capacitance-only extraction would not show. Cp went from 11.97
   to 9.50 µm, which put the range at 3.527 to 4.178 GHz at ss_105C_1v71
   and 3.723 to 4.237 GHz at ff_n40C_1v89 (vco bench, extracted bank).

9.5 Binary weighting and on-state Q after extraction
   Part of the extracted wiring (straps, ring ties, the metal3 around each
   array) does not scale with the unit, so band bit 0 lost more of its step
   than bit 3: bit 3 reads 9.09 to 9.10 times bit 0
   (bank bench, extracted, tt/ss/ff) against 8.08 to 8.11 on the schematic;
   the step of bit 0 fell from 11.4 to 10.2 fF at tt while that of bit 3
   stayed at 92.6 to 92.9 fF.
   Band code 8 then sits 2.1 steps of bit 0 above code 7, which the
   integral varactor still covers (the overlap rows of the vco bench hold).
   The on-state Q of the largest unit reads 15.5 at tt, 9.6 at
   ss_105C_1v71 and 25.0 at ff_n40C_1v89 against 26.2, 14.1 and 50.4 on
   the schematic (20.3 at tt with the extracted devices and no wiring
   capacitance), so at the slow corner the bank's largest unit is as lossy
   as the coil. Not mended here: a wider bit-3 switch adds off-state
   capacitance and takes range.

9.6 A circuit fault that the extracted bank hid
   The fault bank_bit3_units patched cells/bank.sp alone. Once the benches
   simulate the extracted bank, a change to the schematic no longer reaches
   the vco bench, so the fault would have gone uncaught (and LVS would have
   caught it in signoff/bank.toml instead). It now pastes the block of four
   bit-3 units once more in both the schematic and the drawing, which LVS
   accepts and the vco bench's overlap row does not.

9.7 Bank fault caught at the bank
   The bank fault was caught by the overlap row of the vco bench, so the
   fault run of signoff/pll.toml simulated the whole vco bench at every
   corner, about 1,570 CPU-seconds of a CI run of 12,600. The same fault
   reads bit 3 at 15.9 to 16.4 steps of bit 0 in the bank bench against 7
   to 9.7, so it now belongs to signoff/bank.toml with the row
   bank_binary, and its run takes about 25 CPU-seconds.

10. Run time of CI
------------------

A CI run took 4.2 CPU-hours against the 2.5 it aims at (15,066
CPU-seconds, fresh-clone run of dbdc1b5 alone on 8 cores; 14,145 in the
run of d0266ef, before the cuts below and the buffer load of 10.10), and
3.3 CPU-hours after the cuts of 10.11 to 10.15 (10.20). The model
bench was the largest single cost, since the pump fault ran it a second
time at every corner (until 10.4), and a third of its time went to the
tuning ramps of all 16 bands in both modes (until 10.11). Besides the move of
the bank fault (9.7), two cuts were tried and not taken at first (10.1,
10.2). The later ones (10.3 onward) were measured with single benches at
single corners on two cores of a machine shared with other work, where the
same deck read up to 20% more CPU time from one run to the next, so each
is given deck by deck.

10.1 The KLU solver
   `.options klu` read the same measures to the last digit on a tuning
   ramp and a trim staircase of the model bench at tt, and cut their CPU
   time by 12% and 6%. A solver change for every deck of every bench was
   not worth that gain in this revision.

10.2 Tuning tables built from the single-bit bands
   Building every band's curve from bands 0, 1, 2, 4 and 8 (adding their
   1/f² steps) would save 20 of the 32 ramps a corner. On the vco bench's
   curves of every corner it misses band 15 by up to 0.32%, and by up to
   0.11% with a quadratic term fitted to band 15, 4 MHz at 4 GHz, which
   moves the band search's counts. Not taken.

10.3 The KLU solver in every deck without noise
   benches/ngspice.py puts `.option klu` after the title of every deck
   whose analyses are only tran, op, ac and dc. A deck with a noise run
   keeps Sparse, because KLU refuses it. Each deck below ran twice side by
   side, with Sparse and with KLU, under the start-up file that signoff
   writes (ngbehavior=hsa among others). Without that file the kit's
   devices run differently and the proportional pump-table deck took 6
   CPU-seconds instead of 30, so the figures of 10.1 do not carry over.

   The table below gives the CPU seconds of each deck at tt_27C_1v80 (the
   spur deck at ss_105C_1v71) and what moved.

   ======================== ========== ====== ====== ======= ==================================
   Deck                     Bench      Sparse KLU    Change  Measures
   ======================== ========== ====== ====== ======= ==================================
   pump_table_prop          model      31.53  28.16  -10.7%  same to the last digit
   pump_table_int           model      25.17  25.10  -0.3%   same
   detector                 model      20.80  18.15  -12.8%  same
   band 4 tuning ramp       model      9.22   8.27   -10.3%  same
   trim staircase           model      52.55  46.43  -11.6%  same
   divider delay            model      9.54   8.14   -14.6%  same
   filter (op and ac)       model      1.75   1.91   +9.2%   same
   waveform probe           vco        4.48   4.13   -7.6%   same
   even mode (ac)           vco        0.69   0.66   -4.3%   magnitudes within 6e-7
   ISF kick run             vco_noise  30.11  25.88  -14.1%  waveform within 0.23 uV
   divider chain, 4 GHz     divider    29.33  26.80  -8.7%   same
   spur ripple              spur       59.18  49.98  -15.5%  same
   settling run, dual       loop       246.33 197.99 -19.6%  see below
   ======================== ========== ====== ====== ======= ==================================

   The settling run is the one deck whose figures moved. Its behavioural
   oscillator puts every feedback edge on a breakpoint, and the two solvers
   leave it on slightly different steps: the cycle errors differ by up to
   0.93 ps, near cycle 50 where the error is 55 ps, and the figures of the
   last 40 cycles read 6.007, 0.949 and 5.208 ps (error, drift, offset)
   with Sparse against 6.074, 1.103 and 5.203 ps with KLU. That is within
   what a 2 ns maximum step moves (10.7), against rows of 50, 5 and 12 ps.
   The transistor step run had KLU already. The whole model bench at tt
   printed the same 33 figures with both solvers and read 676.7 and 655.6
   CPU-seconds in runs two and a half hours apart. Taken.

10.4 The pump fault on the spur bench
   A fault reruns the bench of its row at every corner. Aimed at
   bandwidth_dual, the pump fault reran the model bench, about 3,000
   CPU-seconds of a CI run. Aimed at spur_bench it reruns the spur bench,
   which read 158.3, 146.5 and 167.3 CPU-seconds at tt, ss and ff (about
   470 in all), and the row itself costs the same again. The old fault,
   twice the current in every pump unit, moves the spur by about 6 dB and
   would pass the row, so the fault changed too (4.17). The row stands at
   every corner, although the specification names the slow one, because ff
   reads worst: -50.59 dBc at tt, -51.07 at ss and -49.09 at ff (spur
   bench, schematic with the extracted bank, runs of 2026-12-23). Taken.

10.5 Band search from bands 4 and 11
   The loop stage's search began with ramps of bands 0 and 15 and then the
   guess and its neighbours. Starting from bands 4 and 11, the guess is an
   interpolation, and at tt_27C_1v80 the stage ran 8 band ramps instead of
   11 (4 instead of 5 in dual-tank mode, 4 instead of 6 in fallback), each
   about 7 to 8 CPU-seconds, with the same bands, codes and figures to the
   last digit. It also keeps the search away from band 15, which stopped at ss
   on the coils of Q 10 before the core was re-sized (2.16). The spur bench
   uses the same search.
   Taken.

10.6 Pump check codes in the model bench alone
   Both stages swept three whole codes of each pump beside its single bits
   to compare their currents with the sum of the bits, and neither printed
   the result. The model bench now prints it (cp_prop_code_sum_error_pct,
   cp_int_code_sum_error_pct), and the loop stage, which uses the same
   corner's tables, leaves the codes out. At tt_27C_1v80 the loop stage's
   two pump-table decks read 35.4 CPU-seconds against 47.5, under a heavier
   machine load in the second run, with the same figures. Taken.

10.7 Settling run at a 2 ns maximum step
   The dual-tank settling run at tt_27C_1v80 read 189.8 CPU-seconds at a
   2 ns maximum step against 197.5 at 1 ns, side by side, because the edges
   of the detector and pumps, not the maximum step, set the step count.
   The drift moved from 1.103 to 0.921 ps and the offset from 5.203 to
   5.243 ps. Not taken.

10.8 Runs no longer than their figures need
   The settling run's phase error still moves by about 1.1 ps over its last
   40 cycles at tt, so a shorter run would change the drift and offset rows.
   In the model bench's tuning ramps the last window reads an equivalent
   tuning voltage of 1.48 to 1.51 V and the one before it 1.39 to 1.40 V
   against the table's top point of 1.4 V (tt, three bands), so the ramp's
   top window is needed. Its first window (0.32 V) lies below the first
   point, and a ramp 0.05 V shorter at the bottom would save about 5% of
   each ramp, 15 CPU-seconds a corner, with 25 mV to spare at tt. Not tried,
   since a margin of that size failed at ff before (6.11).

10.9 Where the CI run now stands
   The cuts above have not been through a CI run. Taken against the run of
   d0266ef (14,145 CPU-seconds), they remove about 3,000 CPU-seconds of
   pump-fault runs, add about 960 for the spur row and its fault, and take
   10 to 20% off every transient deck, which is an estimate of 10,500 to
   11,500 CPU-seconds (2.9 to 3.2 CPU-hours), still above the 2.5 aimed at.

10.10 The divider's buffers in every oscillator deck
   The fresh-clone CI run of dbdc1b5 alone on 8 cores took 38 minutes and
   15,066 CPU-seconds, against the estimate of 10.9, because every
   oscillator deck now carries the six CML-to-CMOS buffers of the top level
   (7.11): a held-tuning deck of fallback band 3 at tt_27C_1v80 read 18
   CPU-seconds with them against 12 without, and the vco, vco_noise, model
   and spur benches grew by about that share. A lighter load, each buffer
   cut to its differential pair, loads and self-biased first inverter,
   read 15 CPU-seconds but left the oscillator 0.54 MHz fast of the whole
   buffers (4001.40 against 4000.86 MHz), a sixth of the offset that moved
   the model by 8% of the step. Not taken: the oscillator decks keep the
   buffers as the product has them, and the CPU time stays pending. The
   fresh clone of dbdc1b5 held to 2 cores took 147 minutes and 16,679
   CPU-seconds against the 120 minutes allowed, so further cuts are needed.

10.11 Tuning tables of the bands that the calibration enters
   The model bench ramped all 16 bands in both modes for its tables, 32
   ramps a corner, although the model's runs from reset enter only the
   bands that the logic's search tries: the band nearest 4 GHz, its
   neighbours and the trial bands of the search (band 8 first). The model
   now reads a table only where a run needs it, and a run from reset that
   enters a band without one stops with "missing_band = B" and exit
   status 3 (model/main.cpp); the bench ramps that band and runs the model
   again (benches/loop.py reset_with_tables). The band nearest 4 GHz comes
   from the walk that the vco_noise bench uses (10.13), so both benches
   judge the same band. At tt_27C_1v80 the model stage ramped 4 bands a
   mode (3 and 2 on the walk, 8 and 4 for the search) instead of 16, and
   printed the same figures to the last digit (single bench runs of
   2026-12-24); its ngspice runs read 1,115 CPU-seconds with the 16 bands,
   752 with a walk from band 4 and 697 with the walk from band 3 (10.13)
   and the save lines of 10.12. The model from reset with the 16-band table of the
   earlier run and with the tables of the bands it asked for printed the
   same lock time, band, codes and errors in both modes. Taken.

10.12 Saved vectors
   ngspice keeps every node voltage and source current of a run unless a
   save line names what to keep. benches/ngspice.py now adds a save line of
   the vectors that a deck's control block reads (with_saves), unless the
   deck saves already, writes a raw file, prints "all" or runs an analysis
   other than tran, op, ac and dc. A measure of a vector left out fails
   the run, which a unit test holds. A tuning ramp of the model bench at
   tt_27C_1v80, four copies of each run side by side on eight cores, read
   21.3 CPU-seconds on the average without the save line and 19.7 with it
   (8% less), and 25% less memory; run alone, the same deck read 16.5 to
   21.9 CPU-seconds from one run to the next either way. The vco bench at
   tt printed the same 72 figures with the save lines. Taken.

10.13 One band walk for every bench, from band 3
   The loop and spur stages chose their band from ramps of bands 4 and 11,
   an interpolated guess and its neighbours (10.5), and the vco_noise
   bench walked one band at a time from band 4. Every bench now walks from
   band 3 (vco_noise.walk), the band nearest 4 GHz at vdd/2, or next to it,
   in both modes at every corner (2 or 3 in the CI run of dbdc1b5). The
   walk ends in the same band from any start. At tt_27C_1v80 the loop
   stage ran 4 band ramps instead of 9 (2 a mode), with the same bands and
   lock estimates. Taken.

10.14 The lock window left out of the loop stage
   The loop stage measured the detector's lock window (a 76 ns run of the
   detector and pumps, 65 to 95 CPU-seconds at tt) for the parameter file
   of its model comparison, whose runs hold fixed codes and never sample
   the late and early flags. The window is now an entry that only the runs
   with the control logic need (model/params.hpp): the reset and case
   scenarios fail without it, and the loop's step runs no longer schedule
   the flags' samples. Taken.

10.15 Mismatch samples of the divider no longer than their measure
   A mismatch sample runs the divider chain at 4 GHz for its quadrature at
   the 40th 2 GHz cycle, and its last measure falls at 24.5 ns
   (tt_27C_1v80), but each ran 36 ns like the runs that time the whole
   chain. The samples now stop at 28 ns, which cuts about a fifth of the
   divider bench's 20 samples; their power figures, which no row reads,
   now average 20 to 28 ns. Taken.

10.16 Ramps at 0.2 V a window
   Two windows of the tuning ramps into one, 0.2 V a window, cut a vco
   bench ramp from 16.7 to 10.7 CPU-seconds, but moved the frequency at
   vdd/2 by 4 to 7 MHz against the ramp at 0.1 V a window, and at ff the
   equivalent voltage reached only 1.38 V against the grid's 1.4 V (bands
   0 and 15 at each corner, kit headers of the three corners, 2026-12-24).
   Not taken.

10.17 A shorter start on every ramp
   The ramps hold their first level for 8 ns while the tank starts. At 5
   and 4 ns they read 7% and 11% less CPU time, but the frequency at
   0.4 V moved by up to 1.8 MHz at tt (band 0), because the bias nodes are
   still settling there; at the middle and top of the range it moved under
   0.7 MHz. Not taken.

10.18 Shorter levels on the staircases
   The staircase decks of the trim and lock point hold each level 24 ns and
   time 40 cycles after 12 ns. Levels of 18 ns timing 20 cycles read 25%
   less CPU time but moved the frequency after the 0.4 V steps of vtune_p
   by 0.7 to 0.9 MHz at all three corners, since the tail of the settling
   weighs more in an earlier window; 16 and 14 ns moved it by 2 and 4 MHz.
   Not taken.

10.19 A longer maximum time step
   At 7.5 and 10 ps against 5 ps, a tuning ramp of the model bench at tt
   read 9% and 33% less CPU time, but its period 0.16% and 0.39% long (6
   and 15 MHz at 4 GHz). Not taken.

10.20 Where the CI run stands after these cuts
   Fresh clones of 827e89c, which holds 10.11 to 10.15, were green with
   the same verdicts and the same table of rows as the run of dbdc1b5:
   alone on 8 cores in 33 minutes (1997 s) and 11,878 CPU-seconds, and
   held to 2 cores (taskset -c 0,1) in 110 minutes (6612 s) and 12,363
   CPU-seconds, within the 120 minutes allowed. The 8-core run is still
   above the 30 minutes, and at 3.3 CPU-hours above the 2.5, that CI aims
   at.
   In CPU-seconds a corner at tt, ss and ff, the model bench read 784, 885
   and 804 against 1,316, 1,478 and 1,357, and the divider's samples 561
   against about 820 in all; the loop bench read 1,326, 672 and 859, within
   the spread that one deck shows from run to run, since its settling and
   step runs, which no cut touched, are most of it. What is left is mostly
   decks that the rows need whole: the 32 ramps of the vco bench at each
   corner, the loop's settling and step runs, the noise bench's kick runs,
   and the spur bench that the pump fault runs again. It stays in
   signoff/pending (ci_cpu_time).

10.21 A walk that predicts the band, from band 8
   The walk ramped one band at a time from band 3, chosen when the lock band
   was 2 or 3. Since the range was re-centred the lock band is 6 to 8, so
   each walk ramped three or four bands more than it needed. The walk now
   starts in band 8, where the calibration's search starts (BAND_START of
   rtl/pll_ctrl.sv), ramps the band where (4 GHz / f)² reaches 1, taken as
   linear in the band code, and then the neighbour that band_steps still
   needs. The slope is 0.019 a code from one band (0.016 to 0.022 over bands
   3 to 8 at the three corners), and the secant of the two bands nearest
   4 GHz from two. The end band is still the one that band_steps and
   lock_band prove nearest, so a poor prediction costs a ramp and never the
   band, and a garbled or rising table fails as before.

   The table below gives the loop bench's walk ramps of both runs.

   ============= ================ ============== ============ ============
   Corner        Bands, before    Bands, after   CPU before   CPU after
   ============= ================ ============== ============ ============
   tt_27C_1v80   3 to 7 each mode 8, 6, 7 each   344.3 s      229.4 s
   ss_105C_1v71  3 to 6           8, 5, 6        124.3 s      113.1 s
   ff_n40C_1v89  3 to 8           8, 7           186.7 s      80.9 s
   ============= ================ ============== ============ ============

   The lock bands are the same (6 and 7 at tt, 6 at ss, 8 at ff), and the
   lock band's ramp is the same deck, which read the same frequency at
   vdd/2 to five digits (4.00488 GHz, dual-tank band 6 at tt). The loop
   figures of the after runs moved only through the vco bench's ramp
   tolerances in the same decks (lock vtune_i 0.856589 against 0.856642 V,
   dual-tank at tt), and their settling figures with them (10.22).

   In the model bench the walk's bands also serve the calibration's search.
   On the tables of a model bench run at tt of 2026-12-24, the walk
   and the bands that pll_model then asks for come to 8, 6, 7, 4, 5 in
   dual-tank mode and 8, 6, 7, 4 in fallback, 5 and 4 ramps against 6 and
   6, with the same lock times (9.48 and 9.272 µs), bands (6, 6) and Kp
   (50, 47). A model bench run with the new walk was not made. Taken.

10.22 Settling run from a nearer start
   The settling run was meant to get shorter from a smaller phase step. Its
   last 40 cycles turned out to lie on the loop's slowest mode: fits of the
   error's tail give a time constant of 46 to 48 cycles at tt, 65 at ss and
   36 at ff. The same deck run for 600 cycles at each corner (same start,
   lock voltages and a 1 ns step) settles well past
   what cycle 240 shows, as the table below gives (phase error, drift and
   offset in ps).

   ============== ====================== ======================
   Run            240 cycles, bench      600 cycles, last 40
   ============== ====================== ======================
   tt, dual-tank  7.94, 0.95, 6.41       8.54, 0.04, 8.48
   tt, fallback   7.76, 1.09, 6.55       9.35, 0.06, 9.25
   ss, dual-tank  13.69, 1.38, 11.50     18.46, 0.06, 17.95
   ff, dual-tank  0.50, 0.47, 0.04       0.83, 0.02, 0.56
   ============== ====================== ======================

   On the settled loop the offset at ss_105C_1v71 is 17.95 ps against the
   12 ps of row phase_offset, which the 240-cycle run passes at 11.50 ps.
   The first 240 cycles of the 600-cycle run and the bench's own run of the
   same deck differ only in the stop time, and their figures differ by up
   to 1.27 ps (error), 0.40 ps (drift) and 0.25 ps (offset), which is what
   this run can state. In the tt fallback run the settled mean also jumps
   by 0.75 ps between two steady patterns (cycles 300 to 480 and 560 on).
   The after run at ss moved the drift from 1.38 to 2.52 ps and the offset
   from 11.50 to 11.13 ps on a lock point 0.02 mV away.

   A nearer start was tried: vtune_p at vcm less R_p times the proportional
   pump's net charge at the detector's offset (detector bench line, scaled
   from Kp 32 to the trimmed code), and vtune_i where the oscillator then
   sits at 4 GHz. That start lies within 0.9 to 3.2 mV of the settled
   voltages, against 13 to 24 mV for the lock voltages. Each start was run
   for 480 or 400 cycles, and the table below gives the first cycle count
   from which every longer run agrees with the 600-cycle run within 1.3 ps
   of error, 0.4 ps of drift and 0.5 ps of offset.

   ===================== ============ ============ ============ ============
   Start                 tt dual      tt fallback  ss dual      ff dual
   ===================== ============ ============ ============ ============
   lock voltages, 1 ns   296          511          438          265
   lock voltages, 250 ps 246          not run      not run      not run
   estimate, 250 ps      208          404          385          201
   estimate, 100 ps      155          268          217          168
   ===================== ============ ============ ============ ============

   A cycle costs 2.4 to 3.0 CPU-seconds in every variant. The best start
   needs 268 cycles in fallback mode and 217 at ss, so no run of that
   agreement is shorter than the present 240 cycles in every configuration,
   and any of them moves the offset rows by 0.3 to 6.3 ps towards their
   settled values, beyond what a cut may move. The 100 ps step (a first
   error of 61 ps at ss) is also only 3.4 times the settled offset there.
   Not taken.

   With the estimated start, a 100 ps step and 240 cycles, the figures read
   8.41, 0.02 and 8.37 ps (tt dual-tank), 8.72, 0.10 and 8.53 (tt
   fallback), 18.14, 0.00 and 17.76 (ss) and 0.40, 0.01 and 0.36 (ff),
   within 0.2 ps of the settled offset except the fallback's second
   pattern. That start is now the bench's, as a repair of the measurement
   rather than a cut: the settling run keeps its 240 cycles, and the row
   phase_offset reads the settled offset, 17.8 ps at ss_105C_1v71 against
   its 12 ps, which stands in signoff/pending.

10.23 One staircase level shared by the lock fit and the trim
   The settled staircase holds ten levels: three of vtune_i for the lock
   fit, the trim's three of vtune_p at v_mid and four table levels. With
   the lock fit's levels on a 0.1 V grid through v_mid, one of them is the
   trim's middle level (v_mid, vcm) whenever the lock lies within 0.15 V of
   v_mid, so nine levels do. Read from the trim's level, which follows the
   step to vp_lo, that point lies 0.05 to 0.17 MHz under the lock fit
   through its neighbours (before and after runs). The nine-level staircase
   (with the same day's vco bench levels) read 198 to
   239 CPU-seconds against 269 to 318 for the ten levels of the after runs,
   with the same trim codes and kvp within 0.3%, but it moved the lock
   point by -1.03 mV (tt dual-tank), -4.55 mV (tt fallback), +1.13 mV (ss)
   and -6.75 mV (ff), and kvi by up to 3.2 MHz/V, against 0.06 mV between
   the ten-level staircases of the before and after runs. Not taken.

10.24 The spur run moved into the model bench
   The spur bench walked to its own lock band, held its own staircase and
   ran the transistor ripple at every corner (about 300 CPU-seconds a
   corner, CI run of 2a62b90), and the pump fault reran it at all three
   corners. The model bench already holds the lock band, the trim's
   staircase and the gain about lock, so it now runs the ripple deck at
   every corner (spur and spur_offset decks, 197 CPU-seconds at
   ss_105C_1v71 in a scratch run of blocks.ref_spur) and the spur bench is
   gone. The pump fault now reruns the model bench at ss_105C_1v71 alone.
   Taken.

10.25 A shorter spur run
   The ripple deck runs 12 reference cycles from its lock point and reads
   the last 4. At ss_105C_1v71 (lock point 0.85 V, Kp 44, Ki 22, 200 MHz/V,
   scratch runs of blocks.ref_spur) 8 and 6 cycles read 124.5 and 100.8
   CPU-seconds against 155.4, but the ripple read 3.71 and 3.33 mV against
   4.02 mV (-56.6 and -57.5 dBc against -55.9), because vtune_p is still
   settling onto the pumps' lock current over the first cycles. Not taken.

10.26 Newton tolerances of the ramps
   Every ramp step is the 5 ps maximum step, so reltol and vntol decide only
   when an iteration has converged. With reltol=5e-3 and vntol=1e-5 the
   model bench's table ramp (fallback band 3) took 3.33, 3.25 and 3.42
   Newton iterations a time point at tt, ss and ff against 3.67, 3.46 and
   3.73 with ngspice's defaults, and moved no frequency on the grid by more
   than 0.05 MHz; the vco bench's ramp (dual-tank band 3) took 9.3%, 5.7%
   and 9.2% fewer and moved frequencies by 0.08 MHz at most, gate gains by
   1e-4, peak voltages by 0.3 mV and the even-mode ratio not at all. As a
   netlist line the options also made the operating point and the AC run
   step gmin longer, so they are set in the control block just before the
   tran line (RAMP_OPTIONS of benches/vco.py, every sweep_deck: vco bench,
   model tables, band walks). reltol=1e-2 saved 2% more and was left out
   for margin. On the staircases the same options moved levels by up to
   0.22 MHz, so the staircases and the noise stage's decks keep the
   defaults. Scratch decks on two cores of a loaded machine, where the same
   deck read up to 30% more or less CPU from run to run, so the cut is
   given in iterations. Taken.

10.27 Staircase levels after small steps
   A level of 40 ns timed at several delays after its edge read within
   0.16 MHz of its last 40 cycles from 8 ns after the 0.4 and 0.6 V steps
   of vtune_p and within 0.05 MHz after 0.1 V steps, but levels entered by
   vtune_i falling 0.5 or 1.0 V read 0.23 to 0.49 MHz high at 8 ns. A level
   is now held 20 ns and timed from 8 ns when vtune_i enters it by 0.15 V
   or less and vtune_p by 0.65 V or less; the first level and larger steps
   keep 24 and 12 ns (level_times of benches/vco.py). The loop bench's
   ten-level settled staircase then read -0.043 to +0.107 MHz (tt), -0.042
   to +0.084 (ss) and -0.044 to +0.128 (ff) against 24/12 ns levels, and
   went from 49,663 to 42,462 time points and 184,603 to 157,824 Newton
   iterations at tt (14.5% fewer). A one-level deck is unchanged. Taken.

10.28 Cuts of the oscillator decks not taken
   Device bypass (options bypass=1) read 30% less CPU on the model ramp but
   bent the curve by +-0.45 MHz, and by up to 6 MHz beside vntol=1e-7, so
   its error has no bound. Nodesets from the bias cell's operating point
   cut the gmin stepping of each operating point (up to 4,700 iterations
   at tt) to 9 iterations but moved ramps by +1.8 to +6.5 MHz: vg_osc, held
   behind its 2 Mohm filter, ends 3.2 mV lower and the run parts within
   0.5 ns. Two coarse-then-fine AC runs for the even mode read the same
   ratio but each ac command takes a fresh operating point, which cost more
   than the sweep saved. Every peak terminal voltage lies in a ramp's first
   window and the windows above 1.5 V serve the stress reading to vdd, so
   the ramps keep their spans. A start from the oscillating levels (as the
   noise stage's start_levels) settles 2 ns sooner but moves the settled
   frequency by 3.2 to 3.6 MHz, because the first level sets the
   disturbance that vg_osc holds; the same offset of a few MHz rides on
   every oscillator deck's figures. Not taken.

10.29 Decks run twice with the same input
   The pump fault reruns the model bench at ss_105C_1v71, about 2,000
   CPU-seconds of which the walk ramps, the trim staircases and the noise
   stage's slow and kick runs hold only the oscillator, its bias and its
   divider, which the fault does not touch. The deck runner
   (benches/ngspice.py) now narrows each deck's netlist include to the
   cells that its instances reach (every definition and top-level line
   kept in order, so a cell left out can only stop a run), and stores a
   finished deck that writes only by wrdata under the digest of all that
   ngspice reads for it: its text, the corner's header, the cells, every
   included file, and the program. A later deck with the same digest, in
   any bench of the build or in the copy that a fault run makes of it,
   gets the stored log and files; a run that failed any check is never
   stored, a damaged entry is run again, and one key runs once at a time.
   Two runs of the divider bench at tt_27C_1v80 (20 samples) read the same
   figures, the second with every deck stored, in 4 s of wall time
   against 183 s. In the CI run of 8e0be7f the pump fault's copy still ran
   every deck again, because the corner's header names the kit cells by
   the project's absolute path, which differs in the copy; an include line
   now counts by the digest of what it includes, which no run has checked
   yet beyond the unit tests. Taken.

10.30 The loop bench's walk on the model bench's ramps
   The loop bench chose its band with short ramps of its own (vdd/2 +-
   0.45 V), 81 to 229 CPU-seconds a corner after 10.21, while the model
   bench walks the same bands with ramps over TUNE_RAMP. The loop bench now
   walks with the model bench's ramps, the same decks, which the deck
   runner runs once for both benches (10.29), and takes its first lock
   estimate from the table, as the model bench does. The estimate only
   places the settled staircase's three levels on their 0.1 V grid, and
   the band is chosen by the same rule. Taken.

10.31 A bound on ngspice runs side by side
   signoff runs as many benches and corners at once as the run has cores,
   and each bench runs its decks in a pool of that size, so a run of 8
   cores held about 28 runnable ngspice processes. A bound on ngspice runs
   to the run's cores was tried. One dual-tank ramp of the vco bench
   (tt_27C_1v80, band 8) read 28.9 CPU-seconds alone, 38.2 and 36.0 with 2
   and 4 copies at once, and 54.8 and 55.5 with 8 and 24 copies on the 8
   cores of this machine: the cost of a busy machine lies in the cores
   that run, not in the processes that wait, and the 24 copies took three
   times the wall time of 8. Not taken. The same figures say that CPU time
   read on 8 busy cores is about 1.45 times what 2 busy cores read, so
   the CI run's CPU is given for both (README section 1.1).

10.32 The loop bench's block decks
   The loop stage ran the detector and the pump tables without the model
   bench's lock window and code checks (10.6, 10.14), so its decks differed
   from the model bench's and both ran at every corner: 211 CPU-seconds of
   block decks in the loop bench at ss_105C_1v71 (scratch run of 62178c9).
   The loop stage now runs the model bench's block decks, which the deck
   runner runs once for both benches (10.29), and drops the window's
   figures from its own parameter file, as before. Taken.

10.33 One settled staircase for the model and loop benches
   The loop bench held ten levels in the lock band (lock fit, trim, table)
   and the model bench seven or ten (trim, table and, in dual-tank mode,
   the gain about lock), 220 and 200 CPU-seconds in dual-tank mode at
   ss_105C_1v71 (scratch runs of 62178c9). Both now hold one staircase,
   the lock fit about the table's estimate, the trim, the table and in
   dual-tank mode the gain levels (tuning.settled_point), which the deck
   runner runs once. The model bench's trim now follows the lock fit's
   levels instead of the start-up, and reads its codes from the same
   levels as the loop bench. In fallback at ss_105C_1v71 and ff_n40C_1v89,
   where the loop bench does not run, the model bench holds three levels
   more than before. Taken.

10.34 Time-outs of wall time under load
   Two fresh clones ran side by side on one 8-core machine, 6bed8ac held to
   6 cores and 42555ea held to 2. The first ended SIGNOFF FAIL with an
   error line in its spec check: at tt_27C_1v80 the model bench's window
   deck (about 140 CPU-seconds) ran past its 10 minutes, and at
   ss_105C_1v71 the model bench had not finished after its 40 minutes,
   because each of 6 cores carried about five ngspice runs and a bench
   also waits for decks that another bench is running (10.29). In the
   2-core run the model bench at tt_27C_1v80 stopped at its 40 minutes
   too. A deck's limit now bounds its CPU time (RLIMIT_CPU), with a wall
   clock twelve times as long behind it for a run that hangs, and the
   benches' wall-clock time-outs in signoff/pll.toml are sized for 2 cores
   (vco 60, divider 30, model and loop 120 minutes).

11. Crossings of the ranges
---------------------------

11.1 Top of the range with fast devices and high passives
   At ff_highrc_n40C_1v89 the highest band reaches 4.020 GHz (4.035 in
   fallback) against 4.10, while ss_lowrc_105C_1v71 reaches down only to
   3.856 GHz (vco bench, extracted bank, doc/corners.rst). The bands move
   by 9% between these two crossings, more than between the sign-off
   corners, whose devices and passives move together. The range needs a
   ratio of about 1.15 at every corner and has 1.136 at ss_lowrc. Fixed by
   a higher centre and a larger integral span (2.22): the crossings now
   reach 3.860 GHz at the bottom and 4.153 GHz at the top (doc/corners.rst).

11.2 Tank current that follows the bias resistor
   The tank current is a mirror of the beta multiplier, whose current
   follows its res_high_po source resistor, so it runs from 5.3 mA (high
   passives, −40 °C) to 12.1 mA (low passives, 105 °C) against 8 mA. The
   oscillator starts and keeps its range at both ends, but its swing and
   power follow. Fixed by a V/R reference that feeds both the tank source
   and the gate-bias replica (5.9 to 5.11): the tank current now stays
   within −14.8% to +14.4% of tt over the crossings and the sign-off
   corners (doc/corners.rst).
