* ----------------------------------------------------------------------------
* vco_core.sp          Dual-tank hard-clipping oscillator core
* ----------------------------------------------------------------------------

* Cross-coupled nfet_g5v0d10v5 pair. Each drain drives the opposite gate
* through Cv, and Cs spans the gates, so the gate tank (Ls, Cs) resonates with
* the drain tank (Lp, Cp in the bank) and the gate swings about 2.5 times the
* drain. Varactors hang on the drains behind series MIM. Each pair is floating,
* with its wells joined at a node fed from the tuning input through a resistor,
* so it loads only the odd mode and leaves the even-mode resonance to the tank.
* The proportional varactor is three pairs whose gates are biased 0.4 V
* apart, so that their transitions overlap and its gain stays straight over
* vcm +- 0.4 V.

.subckt vco_core d1 d2 g1 g2 vtune_i vtune_p itank vdd vss


* ----------------------------------------------------------------------------
* Pair and coupling
* ----------------------------------------------------------------------------

XM1      d1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ clips the drain at 8 mA
XM2      d2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ clips the drain at 8 mA
XCv1     d1     g2     sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07   $ Cv, sets G with Cs
XCv2     d2     g1     sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07   $ Cv
XCs      g1     g2     sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43   $ Cs, floating

* ----------------------------------------------------------------------------
* Centre-tap decoupling
* ----------------------------------------------------------------------------

XCct0    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99   $ ct decoupling
XCct1    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCct2    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCct3    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCct4    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* ----------------------------------------------------------------------------
* Integral varactor
* ----------------------------------------------------------------------------

XCi1     d1     vi1    sky130_fd_pr__cap_mim_m3_1 w=23.83 l=23.83   $ dc block, keeps 90% of the drain swing
XCi2     d2     vi2    sky130_fd_pr__cap_mim_m3_1 w=23.83 l=23.83
XVi1     vi1    wi     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=11   $ integral
XVi2     vi2    wi     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=11
XRiw     vtune_i wi     vss sky130_fd_pr__res_high_po w=0.35 l=19   $ well feed
XRi1     vi1    vbmid  vss sky130_fd_pr__res_high_po w=0.35 l=190.5   $ gate bias, 0.5 MHz corner
XRi2     vi2    vbmid  vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* ----------------------------------------------------------------------------
* Proportional varactor
* ----------------------------------------------------------------------------

XCp0a    d1     vp0a   sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCp0b    d2     vp0b   sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XVp0a    vp0a   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
XVp0b    vp0b   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
XRp0a    vp0a   vblo   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XRp0b    vp0b   vblo   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCp1a    d1     vp1a   sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCp1b    d2     vp1b   sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XVp1a    vp1a   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=12
XVp1b    vp1b   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=12
XRp1a    vp1a   vbmid  vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XRp1b    vp1b   vbmid  vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCp2a    d1     vp2a   sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCp2b    d2     vp2b   sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XVp2a    vp2a   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
XVp2b    vp2b   wp     vss  sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
XRp2a    vp2a   vbhi   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XRp2b    vp2b   vbhi   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XRpw     vtune_p wp     vss sky130_fd_pr__res_high_po w=0.35 l=19   $ well feed

* ----------------------------------------------------------------------------
* Varactor gate bias, 0.44, 0.67 and 0.89 vdd
* ----------------------------------------------------------------------------

XRl1     vdd    vbhi   vss sky130_fd_pr__res_high_po w=0.35 l=19   $ 10 uA ladder
XRl2     vbhi   vbmid  vss sky130_fd_pr__res_high_po w=0.35 l=38.1
XRl3     vbmid  vblo   vss sky130_fd_pr__res_high_po w=0.35 l=38.1
XRl4     vblo   vss    vss sky130_fd_pr__res_high_po w=0.35 l=76.2
XCl1     vbhi   vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99   $ ladder decoupling
XCl2     vbmid  vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCl3     vblo   vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

Cw_vi1      vi1      vss  2f
Cw_vi2      vi2      vss  2f
Cw_wi       wi       vss  2f
Cw_wp       wp       vss  2f
Cw_vbhi     vbhi     vss  2f
Cw_vbmid    vbmid    vss  2f
Cw_vblo     vblo     vss  2f
Cw_vp0a     vp0a     vss  2f
Cw_vp0b     vp0b     vss  2f
Cw_vp1a     vp1a     vss  2f
Cw_vp1b     vp1b     vss  2f
Cw_vp2a     vp2a     vss  2f
Cw_vp2b     vp2b     vss  2f

.ends vco_core
