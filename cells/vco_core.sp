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
* to the gain at vcm.
*
* The drains' common mode resonates with the coil_p halves through the
* capacitance of the drain centre tap, which in dual-tank mode is the tank
* current source's output and Ccts, grounded by Mct, so that the even mode
* sits at twice the oscillation frequency. In fallback Mct is off, Ccts floats
* and the resonance moves to about 1.25 times 2 f0, which leaves the drains a
* capacitive common-mode load at 2 f0. The gate coil's centre tap reaches
* vg_osc through Rgct, so the filter capacitor on vg_osc never closes a
* second common-mode resonance with the coil_s halves near 2 f0.
*
* Mct switches a node of the drain coil's centre tap, which is no port of the
* drawn bank, so it sits in the core beside Ccts and the tank current source
* that form the common-mode branch. Moving it into the bank would add an
* itank port to the bank and carry the centre tap's wiring through the bank's
* layout. Its wiring is estimated here until the core is drawn.

.subckt vco_core d1 d2 g1 g2 gct vg_osc vtune_i vtune_p vcm itank mode vdd vss

* ----------------------------------------------------------------------------
* Pair and coupling
* ----------------------------------------------------------------------------
XM1         d1      g1      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   $ 25.7 uA/um at 10.3 mA at rest, gm for band 15 at ss_105C_1v71
XM2         d2      g2      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XCv1        d1      g2      sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ G near 0.8, the start-up margin of band 15 at ss_105C_1v71
XCv2        d2      g1      sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* ----------------------------------------------------------------------------
* Centre taps
* ----------------------------------------------------------------------------
XCcts       itank   cts     sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ even mode at 2 f0 with the current source's 0.21 pF
XMct        cts     sct     vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6   $ 12 ohm at tt and 18 ohm at ss_105C_1v71, against the 36 ohm of Ccts at 2 f0
XRsct       sct     nmode_c vss  sky130_fd_pr__res_high_po w=0.35 l=49   $ lets the gate follow cts
XRcts       cts     mode    vss  sky130_fd_pr__res_high_po w=0.35 l=49   $ 0 V on, vdd off
Xinvc       mode    vss     vss  vdd vdd nmode_c sky130_fd_sc_hd__inv_1
XRgct       gct     vg_osc  vss  sky130_fd_pr__res_high_po w=0.7 l=2.19   $ 1.5 kohm, far above the coil_s common mode and under the 7 kohm rule

* ----------------------------------------------------------------------------
* Integral varactor
* ----------------------------------------------------------------------------
XCci1       g1      vi1     sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76   $ scaled with the varactor, same divider ratio
XCci2       g2      vi2     sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
XVi1        vi1     wi      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=107   $ short units for Q; span for a tt range of 1.19
XVi2        vi2     wi      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=107
XRbi1       vi1     vbi     vss  sky130_fd_pr__res_high_po w=1.58 l=2.95   $ gate bias, about 1 kohm for its noise
XRbi2       vi2     vbi     vss  sky130_fd_pr__res_high_po w=1.58 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p0
* ----------------------------------------------------------------------------
XCcp01      g1      vp01    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5   $ k_vp near 200 MHz/V at tt within vdd
XCcp02      g2      vp02    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XVp01       vp01    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp02       vp02    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp01      vp01    vblo    vss  sky130_fd_pr__res_high_po w=0.7 l=2.95   $ gate bias, about 1.7 kohm for its noise
XRbp02      vp02    vblo    vss  sky130_fd_pr__res_high_po w=0.7 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p1
* ----------------------------------------------------------------------------
XCcp11      g1      vp11    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCcp12      g2      vp12    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XVp11       vp11    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp12       vp12    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp11      vp11    vbmid   vss  sky130_fd_pr__res_high_po w=0.7 l=2.95
XRbp12      vp12    vbmid   vss  sky130_fd_pr__res_high_po w=0.7 l=2.95

* ----------------------------------------------------------------------------
* Proportional varactor p2
* ----------------------------------------------------------------------------
XCcp21      g1      vp21    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCcp22      g2      vp22    sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XVp21       vp21    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XVp22       vp22    wp      vss  sky130_fd_pr__cap_var_lvt w=3 l=0.3 vm=31
XRbp21      vp21    vbhi    vss  sky130_fd_pr__res_high_po w=0.7 l=2.95
XRbp22      vp22    vbhi    vss  sky130_fd_pr__res_high_po w=0.7 l=2.95

* ----------------------------------------------------------------------------
* Well feeds
* ----------------------------------------------------------------------------
XRwi        vtune_i wi      vss  sky130_fd_pr__res_high_po w=15 l=1.06    $ well feed, 50 ohm for its noise; the well is an odd-mode ground
XRwp        vtune_p wp      vss  sky130_fd_pr__res_high_po w=15 l=1.06

* ----------------------------------------------------------------------------
* Varactor gate bias ladder
* ----------------------------------------------------------------------------
* No current flows into a varactor gate, so every tap reaches its varactors
* through an RC filter whose corner lies near 10 kHz, and the ladder itself
* runs at 20 uA. The filters settle within 0.2 ms of vdd. The integral gates
* carry the largest FM gain and have a filter of their own, so the integral
* ramp's displacement current never moves the proportional taps.
XRl_top     vdd     lhi     vss  sky130_fd_pr__res_high_po w=0.35 l=21.44   $ lhi at 0.78 vdd, 20 uA ladder
XRl_hi      lhi     lmid    vss  sky130_fd_pr__res_high_po w=0.35 l=17.38   $ lmid at 0.6 vdd
XRl_lo      lmid    llo     vss  sky130_fd_pr__res_high_po w=0.35 l=17.38   $ llo at 0.42 vdd
XRl_bot     llo     vss     vss  sky130_fd_pr__res_high_po w=0.35 l=41.76

* tap filters
XRl_vbhi    lhi     vbhi    vss  sky130_fd_pr__res_high_po w=0.35 l=1000   $ 0.9 Mohm
XRl_vbmid   lmid    vbmid   vss  sky130_fd_pr__res_high_po w=0.35 l=1000
XRl_vblo    llo     vblo    vss  sky130_fd_pr__res_high_po w=0.35 l=1000
XRl_vbi     lmid    vbi     vss  sky130_fd_pr__res_high_po w=0.35 l=1000
XCl_vbhi    vbhi    vss     sky130_fd_pr__cap_mim_m3_1 w=71 l=71     $ 10 pF, about 0.3 kohm of noise at 1 MHz
XCl_vbmid   vbmid   vss     sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCl_vblo    vblo    vss     sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCl_vbi     vbi     vss     sky130_fd_pr__cap_mim_m3_1 w=100 l=100   $ 20 pF, 63 ohm of noise at 1 MHz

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
Cw_vbi       vbi      vss  2f
Cw_lhi       lhi      vss  2f
Cw_lmid      lmid     vss  2f
Cw_llo       llo      vss  2f
Cw_cts       cts      vss  2f
Cw_gct       gct      vss  2f
.ends vco_core
