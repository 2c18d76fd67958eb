* ----------------------------------------------------------------------------
* stress_cell.sp       Small cell for the stress-pair reader
* ----------------------------------------------------------------------------
.subckt stress_cell a b g vdd vss
XM1     a    g    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ thick pair device
XM2     a    g    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1     x    g    y    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV1     x    w    vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=4
XC1     a    x    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XR1     w    vdd  vss  sky130_fd_pr__res_high_po w=0.35 l=2
Xinv    g    vss  vss  vdd  vdd  y  sky130_fd_sc_hd__inv_1
.ends stress_cell
