* ----------------------------------------------------------------------------
* cp_int.sp            Integral current-steering charge pump
* ----------------------------------------------------------------------------
* Binary-weighted pmos sources and nmos sinks run continuously and sum into
* two nodes. Four switches steer each sum either to the output or to a dump
* node, and a complementary follower holds the dump node at the output
* voltage, so the source and sink drains barely move when they are steered.
* The sinks mirror iref_cp with two L=2 devices in series, and the sources
* mirror a pmos diode fed by four sink units. Each code bit enables its source
* and sink in series.

.subckt cp_int up upb dn dnb ki0 ki1 ki2 ki3 ki4 iref_cp out vdd vss

* ----------------------------------------------------------------------------
* Source bias
* ----------------------------------------------------------------------------
Xbias_na  bmid  iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=4 ad=0.70 as=0.70 pd=5.38 ps=5.38  $ four sink units
Xbias_nb  pbias iref_cp bmid vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 m=4 ad=0.70 as=0.70 pd=5.38 ps=5.38
Xbias_p   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=1 m=4 ad=2.29 as=2.29 pd=16.38 ps=16.38  $ 1% under four units, centres up against dn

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

Xpen0     psum kib0 src0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen1     psum kib1 src1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen2     psum kib2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen3     psum kib3 src3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpen4     psum kib4 src4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
Xup_out   out  upb psum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 15 mV at 39 uA
Xup_dump  dump up  psum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdn_out   out  dn  nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ low drop keeps nsum still
Xdn_dump  dump dnb nsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------
* Two five-transistor stages with opposite input pairs share the dump node,
* so one of them keeps gain wherever the output sits in 0.3 to 1.5 V.
Xn_tail   ntail iref_cp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 m=8 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 10 uA
Xn_in     nload out  ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_fb     dump  dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_ld1    nload nload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_ld2    dump  nload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xp_tail   ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA
Xp_in     pload out  ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_fb     dump  dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_ld1    pload pload vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_ld2    dump  pload vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ 0.5 pF, same hold as the proportional pump

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_pbias  pbias  vss 5f
Cw_bmid   bmid   vss 0.5f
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
Cw_ntail  ntail  vss 1f
Cw_nload  nload  vss 1f
Cw_ptail  ptail  vss 1f
Cw_pload  pload  vss 1f

.ends cp_int
