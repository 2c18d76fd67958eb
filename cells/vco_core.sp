* ----------------------------------------------------------------------------
* vco_core.sp          Dual-tank hard-clipping oscillator core
* ----------------------------------------------------------------------------

* Cross-coupled nfet_g5v0d10v5 pair, each drain driving the opposite gate
* through Cv. The drain tank (coil_p, Cp and the drain bank) and the gate tank
* (coil_s, the varactors, the gate bank and the pair's gate capacitance) form
* one resonator whose upper odd mode sets the frequency. Both varactors sit on
* the gates behind series MIMs, which keep every thin-oxide varactor within
* vdd. Each pair is floating, its wells joined at a node fed from a tuning
* input, so it loads the odd mode only. The integral gates sit on the middle
* tap of a res_high_po ladder (0.6 vdd), which centres the C-V transition on
* the vtune_i range. The proportional varactor is three pairs whose gates sit
* on taps about 0.32 V apart, so the chord gain over vcm +- 0.4 V stays close
* to the gain at vcm. The centre-tap capacitor is the series branch of the
* drains' common-mode resonance with the coil_p halves, and its size places
* that resonance at twice the oscillation frequency.

.subckt vco_core d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss

* ----------------------------------------------------------------------------
* Pair and coupling
* ----------------------------------------------------------------------------
XM1         d1      g1      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   $ 20 uA/um at 8 mA, gm for start-up at ss_105C_1v71
XM2         d2      g2      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XCv1        d1      g2      sky130_fd_pr__cap_mim_m3_1 w=12.50 l=12.50   $ sets G with the gate capacitance
XCv2        d2      g1      sky130_fd_pr__cap_mim_m3_1 w=12.50 l=12.50

* ----------------------------------------------------------------------------
* Centre tap
* ----------------------------------------------------------------------------
XCct_0      itank   vss     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85   $ series branch of the common-mode resonance
XCct_1      itank   vss     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------------
* Integral varactor
* ----------------------------------------------------------------------------
XCci1       g1      vi1     sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34   $ keeps the varactor within vdd
XCci2       g2      vi2     sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
XVi1        vi1     wi      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55   $ short units for Q, vm sets the count
XVi2        vi2     wi      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55
XRbi1       vi1     vbmid   vss  sky130_fd_pr__res_high_po w=0.7 l=2.95   $ gate bias, about 2 kohm for its noise
XRbi2       vi2     vbmid   vss  sky130_fd_pr__res_high_po w=0.7 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p0
* ----------------------------------------------------------------------------
XCcp01      g1      vp01    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57   $ keeps the varactor within vdd
XCcp02      g2      vp02    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XVp01       vp01    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp02       vp02    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp01      vp01    vblo    vss  sky130_fd_pr__res_high_po w=0.35 l=2.95
XRbp02      vp02    vblo    vss  sky130_fd_pr__res_high_po w=0.35 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p1
* ----------------------------------------------------------------------------
XCcp11      g1      vp11    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XCcp12      g2      vp12    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XVp11       vp11    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp12       vp12    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp11      vp11    vbmid   vss  sky130_fd_pr__res_high_po w=0.35 l=2.95
XRbp12      vp12    vbmid   vss  sky130_fd_pr__res_high_po w=0.35 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p2
* ----------------------------------------------------------------------------
XCcp21      g1      vp21    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XCcp22      g2      vp22    sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XVp21       vp21    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp22       vp22    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp21      vp21    vbhi    vss  sky130_fd_pr__res_high_po w=0.35 l=2.95
XRbp22      vp22    vbhi    vss  sky130_fd_pr__res_high_po w=0.35 l=2.95

* ----------------------------------------------------------------------------
* Well feeds
* ----------------------------------------------------------------------------
XRwi        vtune_i wi      vss  sky130_fd_pr__res_high_po w=0.7 l=0.94   $ well feed, about 1 kohm for its noise
XRwp        vtune_p wp      vss  sky130_fd_pr__res_high_po w=0.7 l=0.94

* ----------------------------------------------------------------------------
* Varactor gate bias ladder
* ----------------------------------------------------------------------------
XRl_vbhi    vdd     vbhi    vss  sky130_fd_pr__res_high_po w=2.12 l=1.638   $ vbhi at 0.78 vdd, 0.9 mA ladder
XRl_vbmid   vbhi    vbmid   vss  sky130_fd_pr__res_high_po w=2.12 l=1.108   $ vbmid at 0.6 vdd
XRl_vblo    vbmid   vblo    vss  sky130_fd_pr__res_high_po w=2.12 l=1.108   $ vblo at 0.42 vdd
XRl_vss     vblo    vss     vss  sky130_fd_pr__res_high_po w=2.12 l=4.249   $ every tap under 0.5 kohm, for its noise
XCl_vbhi_0  vbhi    vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vbhi_1  vbhi    vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCl_vbmid_0 vbmid   vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vbmid_1 vbmid   vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCl_vblo_0  vblo    vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vblo_1  vblo    vss     sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_vi1       vi1      vss  2f
Cw_vi2       vi2      vss  2f
Cw_wi        wi       vss  2f
Cw_vp01      vp01     vss  2f
Cw_vp02      vp02     vss  2f
Cw_vp11      vp11     vss  2f
Cw_vp12      vp12     vss  2f
Cw_vp21      vp21     vss  2f
Cw_vp22      vp22     vss  2f
Cw_wp        wp       vss  2f
Cw_vbhi      vbhi     vss  2f
Cw_vbmid     vbmid    vss  2f
Cw_vblo      vblo     vss  2f
.ends vco_core
