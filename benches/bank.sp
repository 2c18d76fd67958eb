bank switched capacitance and on-state Q at 4 GHz
* ----------------------------------------------------------------------------
* bank.sp              Differential admittance of the bank between d1 and d2
* ----------------------------------------------------------------------------
* Three copies of the bank, each driven differentially on d1/d2 at 0.9 V with
* the gate terminals held at 0.9 V: all bands off, band 0 on, band 3 on, in
* dual-tank mode (mode low, so Cp floats and adds the same to each copy).
* The admittance is Y = i_d / v_d with v_d = v(d1) - v(d2) = 1 V and
* i_d = (i1 - i2) / 2. A unit's step is the change of Im(Y)/w, and the on-state
* Q of the largest unit is Im/Re of its change of Y.

Vdd   vdd  0 {vdd}
Vlo   lo   0 0
Vtk   tk   0 0.9

* all off
Vd1o  d1o  0 dc 0.9 ac 0.5
Vd2o  d2o  0 dc 0.9 ac 0.5 180
Xoff  d1o d2o tk tk lo lo lo lo lo vdd 0 bank
* band 0 on
Vd1a  d1a  0 dc 0.9 ac 0.5
Vd2a  d2a  0 dc 0.9 ac 0.5 180
Xb0   d1a d2a tk tk vdd lo lo lo lo vdd 0 bank
* band 3 on
Vd1c  d1c  0 dc 0.9 ac 0.5
Vd2c  d2c  0 dc 0.9 ac 0.5 180
Xb3   d1c d2c tk tk lo lo lo vdd lo vdd 0 bank

.control
set num_threads=1
ac lin 1 4e9 4e9
let w = 2 * pi * 4e9
let y_off = (i(Vd2o) - i(Vd1o)) / 2
let y_b0  = (i(Vd2a) - i(Vd1a)) / 2
let y_b3  = (i(Vd2c) - i(Vd1c)) / 2
let c_off = imag(y_off) / w
let step0 = imag(y_b0 - y_off) / w
let step3 = imag(y_b3 - y_off) / w
let q3    = imag(y_b3 - y_off) / real(y_b3 - y_off)
let c_off_ff = c_off * 1e15
let step_lsb_ff = step0 * 1e15
let step_msb_ff = step3 * 1e15
let msb_over_lsb = step3 / step0
echo "c_off_ff = $&c_off_ff"
echo "step_lsb_ff = $&step_lsb_ff"
echo "step_msb_ff = $&step_msb_ff"
echo "msb_over_lsb = $&msb_over_lsb"
echo "q_msb = $&q3"
.endc
.end
