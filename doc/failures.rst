.. ----------------------------------------------------------------------------
.. failures.rst         Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each note gives what failed in simulation, its cause, and the fix. All runs
were schematic simulations of single blocks or of the closed loop.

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

4.7 Slow integral presets (open)
   The integral presets settle within 1 mV in 330 to 450 ns, not 64 ns,
   because the bias ladder taps have about 5 kΩ of source impedance against
   the 4 pF of C_i. Not fixed yet; it stands in signoff/pending.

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
