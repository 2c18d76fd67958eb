* bank, extracted by Magic
* A few devices of each kind, cut from the capacitance extraction of build/bank/bank.gds
* (layout/bank.tcl) in the vco_noise bench's run folder at tt_27C_1v80; Magic numbered the instances.
.subckt bank d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss
X0 smode mode vss sky130_fd_pr__res_high_po_0p35 l=49
X1 d1 da3 sky130_fd_pr__cap_mim_m3_1 l=4.46 w=4.46
X3 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X4 db3 sd3 da3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.6168 pd=32.13 as=4.6168 ps=32.13 w=31.84 l=0.5
X5 da2 sd2 db2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=9.2336 pd=64.26 as=4.6168 ps=32.13 w=31.84 l=0.5
X13 sd2 band2 vss sky130_fd_pr__res_high_po_0p35 l=49
X14 ga2 sg2 gb2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.9266 pd=27.37 as=3.9266 ps=27.37 w=27.08 l=0.5
X17 d2 cpm sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
X19 gb2 sg2 ga2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.9266 pd=27.37 as=3.9266 ps=27.37 w=27.08 l=0.5
X20 cpm smode vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.53125 pd=31.54 as=4.53125 ps=31.54 w=31.25 l=0.5
X26 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X29 vss smode cpm vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.53125 pd=31.54 as=4.53125 ps=31.54 w=31.25 l=0.5
X94 nb3 da3 vss sky130_fd_pr__res_high_po_0p35 l=49
X109 nmode cpm vss sky130_fd_pr__res_high_po_0p35 l=49
Cw0 band0 band1 1.16784e-14
Cw3 band0 d2 3.5705e-16
Cw100 da1 da2 2.706e-17
.ends bank
