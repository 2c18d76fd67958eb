bank switched capacitance, on-state Q and mode switch
* ----------------------------------------------------------------------------
* bank.sp              Differential and common-mode admittance of the bank
* ----------------------------------------------------------------------------
* Copies of the bank with the gate terminals held at 0.9 V. Three are driven
* differentially on d1/d2 at 0.9 V in dual-tank mode (mode low, Cp floating):
* all bands off, band 0 on, band 3 on. A fourth is driven differentially with
* all bands off in fallback (mode high), and two more in common mode, one in
* each mode, with all bands off.
* Differential: Y = i_d / v_d with v_d = v(d1) - v(d2) = 1 V and
* i_d = (i1 - i2) / 2; a unit's step is the change of Im(Y)/w at f0, and the
* on-state Q of the largest unit is Im/Re of its change of Y.
* Common mode: d1 and d2 both at 1 V, Y = i1 at 2 f0, the frequency of the
* even-mode resonance. In dual-tank mode the floating midpoint leaves Cp in
* series with the mode switch's own capacitance; in fallback the switch
* grounds the midpoint and each side sees the whole Cp. The real part of Y in
* dual-tank mode is the load that the midpoint bias and the switch node bias
* put on the even mode.

Vdd   vdd  0 {vdd}
Vlo   lo   0 0
Vtk   tk   0 0.9

* differential, dual-tank mode: all off, band 0 on, band 3 on
Vd1o  d1o  0 dc 0.9 ac 0.5
Vd2o  d2o  0 dc 0.9 ac 0.5 180
Xoff  d1o d2o tk tk lo lo lo lo lo vdd 0 bank
Vd1a  d1a  0 dc 0.9 ac 0.5
Vd2a  d2a  0 dc 0.9 ac 0.5 180
Xb0   d1a d2a tk tk vdd lo lo lo lo vdd 0 bank
Vd1c  d1c  0 dc 0.9 ac 0.5
Vd2c  d2c  0 dc 0.9 ac 0.5 180
Xb3   d1c d2c tk tk lo lo lo vdd lo vdd 0 bank
* differential, fallback, all off
Vd1f  d1f  0 dc 0.9 ac 0.5
Vd2f  d2f  0 dc 0.9 ac 0.5 180
Xfb   d1f d2f tk tk lo lo lo lo vdd vdd 0 bank
* common mode, all off, dual-tank mode and fallback
Vd1m  d1m  0 dc 0.9 ac 1
Vd2m  d2m  0 dc 0.9 ac 1
Xcmd  d1m d2m tk tk lo lo lo lo lo vdd 0 bank
Vd1n  d1n  0 dc 0.9 ac 1
Vd2n  d2n  0 dc 0.9 ac 1
Xcmf  d1n d2n tk tk lo lo lo lo vdd vdd 0 bank

.control
set num_threads=1

* differential figures at f0
ac lin 1 4e9 4e9
let w = 2 * pi * 4e9
let y_off = (i(Vd2o) - i(Vd1o)) / 2
let y_b0  = (i(Vd2a) - i(Vd1a)) / 2
let y_b3  = (i(Vd2c) - i(Vd1c)) / 2
let y_fb  = (i(Vd2f) - i(Vd1f)) / 2
let c_off_ff = imag(y_off) / w * 1e15
let step_lsb_ff = imag(y_b0 - y_off) / w * 1e15
let step_msb_ff = imag(y_b3 - y_off) / w * 1e15
let msb_over_lsb = step_msb_ff / step_lsb_ff
let q_msb = imag(y_b3 - y_off) / real(y_b3 - y_off)
let c_off_fallback_ff = imag(y_fb) / w * 1e15
echo "c_off_ff = $&c_off_ff"
echo "step_lsb_ff = $&step_lsb_ff"
echo "step_msb_ff = $&step_msb_ff"
echo "msb_over_lsb = $&msb_over_lsb"
echo "q_msb = $&q_msb"
echo "c_off_fallback_ff = $&c_off_fallback_ff"

* common-mode figures at 2 f0
ac lin 1 8e9 8e9
let w = 2 * pi * 8e9
let c_cm_dual_ff = imag(-i(Vd1m)) / w * 1e15
let c_cm_fallback_ff = imag(-i(Vd1n)) / w * 1e15
let g_cm_dual_us = real(-i(Vd1m)) * 1e6
echo "c_cm_dual_ff = $&c_cm_dual_ff"
echo "c_cm_fallback_ff = $&c_cm_fallback_ff"
echo "g_cm_dual_us = $&g_cm_dual_us"
.endc
.end
