* ----------------------------------------------------------------------------
* pair_core.sp         Cores for the pair-device reader
* ----------------------------------------------------------------------------
.subckt vco_core d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
XM1     d1   g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XM2     d2   g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XCv1    d1   g2   sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCv2    d2   g1   sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XV1     g1   wi   vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=5
XS1     g1   en   g2   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco_core

* extracted form: devices renumbered, a split pair, continuation lines
.subckt core_extracted d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
X0 d1 g2 sky130_fd_pr__cap_mim_m3_1 l=12.5 w=12.5
X1 d2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.6
+ as=29 ps=200.6 w=100 l=0.5
X2 d1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.6 as=29 ps=200.6 w=100 l=0.5
X3 d2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.6 as=29 ps=200.6 w=100 l=0.5
X4 d1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.6 as=29 ps=200.6 w=100 l=0.5
.ends core_extracted

* one drain without its device
.subckt core_half d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
XM1     d1   g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XC2     d2   vss  sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends core_half

* a second nfet on d1, gated by vcm, beside the pair
.subckt core_mixed d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
XM1     d1   g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XM2     d2   g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XM3     d1   vcm  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends core_mixed

* the d1 half of the pair split over two sources
.subckt core_split d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
XM1a    d1   g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XM1b    d1   g1   itank vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XM2     d2   g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
.ends core_split

* gates swapped: no nfet on d1 is driven from g1
.subckt core_swapped d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss
XM1     d1   g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XM2     d2   g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
.ends core_swapped
