* ----------------------------------------------------------------------------
* cp_int.sp            Integral current-steering charge pump
* ----------------------------------------------------------------------------
* Binary-weighted pmos sources and nmos sinks run continuously and sum into
* two nodes. Four switches steer each sum either to the output or to a dump
* node, and a two-stage buffer holds the dump node within 0.3 mV of the
* output over 0.3 to 1.5 V, so the sum nodes do not move when they are
* steered. The buffer has a native nmos input pair folded into pmos
* common-gate devices and a class A output. The sinks mirror iref_cp with
* two L=2 devices in series, and the sources mirror a pmos diode fed by
* sixteen sink units. Each code bit enables its source and sink in series.

.subckt cp_int up upb dn dnb ki0 ki1 ki2 ki3 ki4 iref_cp out vdd vss

* ----------------------------------------------------------------------------
* Source bias
* ----------------------------------------------------------------------------
Xbias_na  bmid  iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=16 ad=0.70 as=0.70 pd=5.38 ps=5.38  $ sixteen sink units settle pbias within the start-up
Xbias_nb  pbias iref_cp bmid vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=16 ad=0.70 as=0.70 pd=5.38 ps=5.38
* At ss and -40 C the hvt enables leave the sources 0.55 V of drain voltage
* against 1.15 V on the diode, so up ran 2.5% low. An lvt enable under the
* diode takes back about a third of that, and moves up by 0.1% at tt.
Xbias_p   pmid  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=1 m=16 ad=2.29 as=2.29 pd=16.38 ps=16.38  $ 1% under sixteen units, centres up against dn
Xbias_en  pbias vss pmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ one a unit as in the sources, lvt at its shortest L

* ----------------------------------------------------------------------------
* Code inversion
* ----------------------------------------------------------------------------
Xkinv0    ki0 vss vss vdd vdd kib0   sky130_fd_sc_hd__inv_1
Xkinv1    ki1 vss vss vdd vdd kib1   sky130_fd_sc_hd__inv_1
Xkinv2    ki2 vss vss vdd vdd kib2   sky130_fd_sc_hd__inv_1
Xkinv3    ki3 vss vss vdd vdd kib3   sky130_fd_sc_hd__inv_1
Xkinv4    ki4 vss vss vdd vdd kib4   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sinks, 1.25 uA a unit
* ----------------------------------------------------------------------------
* Each unit is two L=2 devices in series, which halves the output conductance
* and keeps the up/down match over the wide integral range. The width is set
* for 1.25 uA against the W=5 bias diode, narrow-width effect included.
Xsink0a   smid0 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=1  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink0b   sink0 iref_cp smid0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=1  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink1a   smid1 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=2  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink1b   sink1 iref_cp smid1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=2  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink2a   smid2 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=4  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink2b   sink2 iref_cp smid2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=4  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink3a   smid3 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=8  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink3b   sink3 iref_cp smid3 vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=8  ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink4a   smid4 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=16 ad=0.70 as=0.70 pd=5.38 ps=5.38
Xsink4b   sink4 iref_cp smid4 vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=16 ad=0.70 as=0.70 pd=5.38 ps=5.38

Xnen0     nsum ki0 sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen1     nsum ki1 sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen2     nsum ki2 sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen3     nsum ki3 sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen4     nsum ki4 sink4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Sources, 1.25 uA a unit
* ----------------------------------------------------------------------------
Xsrc0     src0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc1     src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc2     src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc3     src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc4     src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xpen0     psum kib0 src0 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hvt, an off enable leaks 1.2 nA at 105 C
Xpen1     psum kib1 src1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen2     psum kib2 src2 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen3     psum kib3 src3 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen4     psum kib4 src4 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
Xup_out   out  upb psum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ w=8 made the offset 1.5 times as voltage dependent
Xup_dump  dump up  psum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_out   out  dn  nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ low drop keeps nsum still
Xdn_dump  dump dnb nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
* A native nmos pair conducts with its gates anywhere in 0.3 to 1.5 V, and
* the folding keeps its drains near vdd. The output nmos is sized so that bx
* sits at the mirror diode's voltage, which keeps the first stage balanced.
Xb_tail   btail iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 6.25 uA
Xb_in     bfa out  btail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ native, conducts with its gate at 0.3 V
Xb_fb     bfb dump btail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_topa   bfa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 10 uA
Xb_topb   bfb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_fola   bx  bcas bfa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_folb   bd  bcas bfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_mira   bx  bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_mirb   bd  bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The common-gate bias copies a folding device below three R_p copies, so the
* top sources keep about 0.19 V, a fixed fraction of vdd over the corners.
Xb_r1     vdd   br1   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_r2     br1   br2   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_r3     br2   brc   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_cdio   bcas  bcas brc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_csink  bcas  iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ 6.25 uA

Xb_cs     dump  bx vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58           $ 3 mirror units at 20 uA
Xb_load   dump  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 20 uA
Xb_rz     dump  bz vss sky130_fd_pr__res_high_po w=0.35 l=2.4                                            $ cancels the Miller zero
Xb_cc     bz    bx sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                             $ 0.5 pF

Xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                           $ 0.5 pF takes the steering transients

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_pbias  pbias  vss 5f
Cw_bmid   bmid   vss 0.5f
Cw_pmid   pmid   vss 0.5f
Cw_kib0   kib0   vss 0.5f
Cw_kib1   kib1   vss 0.5f
Cw_kib2   kib2   vss 0.5f
Cw_kib3   kib3   vss 0.5f
Cw_kib4   kib4   vss 0.5f
Cw_smid0  smid0  vss 0.5f
Cw_smid1  smid1  vss 0.5f
Cw_smid2  smid2  vss 1f
Cw_smid3  smid3  vss 1f
Cw_smid4  smid4  vss 2f
Cw_sink0  sink0  vss 0.5f
Cw_sink1  sink1  vss 0.5f
Cw_sink2  sink2  vss 1f
Cw_sink3  sink3  vss 1f
Cw_sink4  sink4  vss 2f
Cw_src0   src0   vss 0.5f
Cw_src1   src1   vss 0.5f
Cw_src2   src2   vss 1f
Cw_src3   src3   vss 1f
Cw_src4   src4   vss 2f
Cw_nsum   nsum   vss 4f
Cw_psum   psum   vss 4f
Cw_dump   dump   vss 3f
Cw_btail  btail  vss 1f
Cw_bfa    bfa    vss 1f
Cw_bfb    bfb    vss 1f
Cw_bx     bx     vss 2f
Cw_bd     bd     vss 1f
Cw_bcas   bcas   vss 2f
Cw_br1    br1    vss 0.5f
Cw_br2    br2    vss 0.5f
Cw_brc    brc    vss 0.5f
Cw_bz     bz     vss 0.5f

.ends cp_int
