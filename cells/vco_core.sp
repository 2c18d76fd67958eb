* ----------------------------------------------------------------------------
* vco_core.sp          Dual-tank hard-clipping oscillator core
* ----------------------------------------------------------------------------

* Cross-coupled nfet_g5v0d10v5 pair, each drain driving the opposite gate
* through Cv. The gate tank (Ls, with the varactors, the gate bank and the
* pair's gate capacitance as Cs) and the drain tank (Lp, Cp and the drain
* bank) form one resonator whose upper odd mode sets the frequency. The
* varactors sit on the gates, where a femtofarad moves the frequency several
* times more than on the drains. Each is behind a small series MIM, which
* keeps its swing inside the thin-oxide rating and hides its lossy
* accumulation region. Each pair is floating, its wells joined at a node fed
* from the tuning input through a resistor, so it loads the odd mode only.
* The integral gates are biased from vcm. The proportional varactor is three
* pairs whose gates sit 0.4 V apart on a res_high_po ladder (0.1, 0.32 and
* 0.54 vdd), mostly in depletion at vcm, so that the swing carries each one
* into its transition for part of the cycle. The chord gain over vcm +- 0.4 V
* then stays close to the gain at vcm.

.subckt vco_core d1 d2 g1 g2 vtune_i vtune_p vcm itank vdd vss

* ----------------------------------------------------------------------------
* Pair and coupling
* ----------------------------------------------------------------------------
XM1       d1     g1     vss    vss  sky130_fd_pr__nfet_g5v0d10v5 w=130 l=0.5 ad=37.7 as=37.7 pd=260.6 ps=260.6   $ sinks 8 mA at ss from vg_osc near 1.2 V
XM2       d2     g2     vss    vss  sky130_fd_pr__nfet_g5v0d10v5 w=130 l=0.5 ad=37.7 as=37.7 pd=260.6 ps=260.6
XCv1      d1     g2     sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85   $ Cv, sets G with the gate capacitance
XCv2      d2     g1     sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85

* ----------------------------------------------------------------------------
* Centre-tap decoupling
* ----------------------------------------------------------------------------
XCct_0    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ holds the centre tap at the second harmonic
XCct_1    itank  vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Integral varactor i
* ----------------------------------------------------------------------------
XCci1     g1     vi1    sky130_fd_pr__cap_mim_m3_1 w=16.58 l=16.58   $ 7 fF a unit, limits the varactor swing
XCci2     g2     vi2    sky130_fd_pr__cap_mim_m3_1 w=16.58 l=16.58
XVi1      vi1    wi     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=80   $ short units for Q, vm sets the count
XVi2      vi2    wi     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=80
XRbi1     vi1    vcm    vss  sky130_fd_pr__res_high_po w=0.35 l=2.1   $ gate bias, settles in 3 ns
XRbi2     vi2    vcm    vss  sky130_fd_pr__res_high_po w=0.35 l=2.1

* ----------------------------------------------------------------------------
* Proportional varactor p0
* ----------------------------------------------------------------------------
XCcp01    g1     vp01   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72   $ 7 fF a unit, limits the varactor swing
XCcp02    g2     vp02   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72
XVp01     vp01   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55   $ short units for Q, vm sets the count
XVp02     vp02   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55
XRbp01    vp01   vblo   vss  sky130_fd_pr__res_high_po w=0.35 l=2.1   $ gate bias, settles in 3 ns
XRbp02    vp02   vblo   vss  sky130_fd_pr__res_high_po w=0.35 l=2.1

* ----------------------------------------------------------------------------
* Proportional varactor p1
* ----------------------------------------------------------------------------
XCcp11    g1     vp11   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72   $ 7 fF a unit, limits the varactor swing
XCcp12    g2     vp12   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72
XVp11     vp11   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55   $ short units for Q, vm sets the count
XVp12     vp12   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55
XRbp11    vp11   vbmid  vss  sky130_fd_pr__res_high_po w=0.35 l=2.1   $ gate bias, settles in 3 ns
XRbp12    vp12   vbmid  vss  sky130_fd_pr__res_high_po w=0.35 l=2.1

* ----------------------------------------------------------------------------
* Proportional varactor p2
* ----------------------------------------------------------------------------
XCcp21    g1     vp21   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72   $ 7 fF a unit, limits the varactor swing
XCcp22    g2     vp22   sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72
XVp21     vp21   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55   $ short units for Q, vm sets the count
XVp22     vp22   wp     vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=55
XRbp21    vp21   vbhi   vss  sky130_fd_pr__res_high_po w=0.35 l=2.1   $ gate bias, settles in 3 ns
XRbp22    vp22   vbhi   vss  sky130_fd_pr__res_high_po w=0.35 l=2.1

* ----------------------------------------------------------------------------
* Well feeds
* ----------------------------------------------------------------------------
XRwi      vtune_i wi     vss  sky130_fd_pr__res_high_po w=0.35 l=4.1
XRwp      vtune_p wp     vss  sky130_fd_pr__res_high_po w=0.35 l=4.1

* ----------------------------------------------------------------------------
* Varactor gate bias ladder
* ----------------------------------------------------------------------------
XRl_vbhi  vdd    vbhi   vss  sky130_fd_pr__res_high_po w=0.35 l=10
XRl_vbmid vbhi   vbmid  vss  sky130_fd_pr__res_high_po w=0.35 l=4.4
XRl_vblo  vbmid  vblo   vss  sky130_fd_pr__res_high_po w=0.35 l=4.4
XRl_vss   vblo   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=1.4
XCl_vbhi_0 vbhi   vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vbhi_1 vbhi   vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCl_vbmid_0 vbmid  vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vbmid_1 vbmid  vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCl_vblo_0 vblo   vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ decoupling
XCl_vblo_1 vblo   vss    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_wi       wi       vss  2f
Cw_wp       wp       vss  2f
Cw_vbhi     vbhi     vss  2f
Cw_vbmid    vbmid    vss  2f
Cw_vblo     vblo     vss  2f
Cw_vi1      vi1      vss  2f
Cw_vi2      vi2      vss  2f
Cw_vp01     vp01     vss  2f
Cw_vp02     vp02     vss  2f
Cw_vp11     vp11     vss  2f
Cw_vp12     vp12     vss  2f
Cw_vp21     vp21     vss  2f
Cw_vp22     vp22     vss  2f
.ends vco_core
