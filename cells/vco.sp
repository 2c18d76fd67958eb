* ----------------------------------------------------------------------------
* vco.sp               Oscillator with coils, core and bank
* ----------------------------------------------------------------------------
* The drain coil runs from d1 to d2 with its centre tap fed by itank, and the
* gate coil from g1 to g2 with its centre tap on gct, which the core biases
* from vg_osc. The coils stay outside the core and the bank, which is the
* block to be drawn. mode drives both the Cp midpoint switch in the bank and
* the centre-tap switch in the core.

.subckt vco d1 d2 vtune_i vtune_p vcm band0 band1 band2 band3 mode itank vg_osc vdd vss
Xlp    d1 d2 itank  vss coil_p
Xls    g1 g2 gct vss coil_s
Xcore  d1 d2 g1 g2 gct vg_osc vtune_i vtune_p vcm itank mode vdd vss vco_core
Xbank  d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss bank

* wire estimates
Cw_g1  g1 vss 5f
Cw_g2  g2 vss 5f
.ends vco
