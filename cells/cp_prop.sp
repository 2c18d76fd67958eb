* ----------------------------------------------------------------------------
* cp_prop.sp           Proportional current-steering charge pump
* ----------------------------------------------------------------------------
* Binary-weighted pmos sources and nmos sinks run continuously and sum into
* two nodes. Four switches steer each sum either to the output or to a dump
* node, and a two-stage buffer of the integral pump's topology holds the dump
* node at the output voltage, so the sum nodes do not move when they are
* steered. Local drivers switch the wide steering devices, so the detector
* outputs carry small loads. The sinks mirror iref_cp at L=2 and the sources
* mirror a pmos diode fed by eight sink units. Each code bit enables its
* source and sink in series.

.subckt cp_prop up upb dn dnb kp0 kp1 kp2 kp3 kp4 kp5 iref_cp out vdd vss

* ----------------------------------------------------------------------------
* Source bias
* ----------------------------------------------------------------------------
Xbias_n   pbias iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ eight units settle pbias within the start-up
Xbias_p   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=1 m=8 ad=2.26 as=2.26 pd=16.18 ps=16.18  $ 2.5% under a unit each, centres up against dn

* ----------------------------------------------------------------------------
* Code inversion
* ----------------------------------------------------------------------------
Xkinv0    kp0 vss vss vdd vdd kpb0   sky130_fd_sc_hd__inv_1
Xkinv1    kp1 vss vss vdd vdd kpb1   sky130_fd_sc_hd__inv_1
Xkinv2    kp2 vss vss vdd vdd kpb2   sky130_fd_sc_hd__inv_1
Xkinv3    kp3 vss vss vdd vdd kpb3   sky130_fd_sc_hd__inv_1
Xkinv4    kp4 vss vss vdd vdd kpb4   sky130_fd_sc_hd__inv_1
Xkinv5    kp5 vss vss vdd vdd kpb5   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sinks, 6.25 uA a unit
* ----------------------------------------------------------------------------
Xsink0    sink0 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink1    sink1 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink2    sink2 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4  ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink3    sink3 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8  ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink4    sink4 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsink5    sink5 iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

Xnen0     nsum kp0 sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 mV at full code
Xnen1     nsum kp1 sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen2     nsum kp2 sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen3     nsum kp3 sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen4     nsum kp4 sink4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen5     nsum kp5 sink5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Sources, 6.25 uA a unit
* ----------------------------------------------------------------------------
Xsrc0     src0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc1     src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc2     src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc3     src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc4     src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc5     src5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=32 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xpen0     psum kpb0 src0 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=1  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ hvt, an off standard enable leaks 70 nA at 105 C
Xpen1     psum kpb1 src1 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=2  ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpen2     psum kpb2 src2 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpen3     psum kpb3 src3 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpen4     psum kpb4 src4 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpen5     psum kpb5 src5 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Local switch drivers
* ----------------------------------------------------------------------------
Xup_pre   up   vss vss vdd vdd up_l     sky130_fd_sc_hd__inv_2
Xupb_pre  upb  vss vss vdd vdd upb_l    sky130_fd_sc_hd__inv_2
Xdn_pre   dn   vss vss vdd vdd dn_l     sky130_fd_sc_hd__inv_2
Xdnb_pre  dnb  vss vss vdd vdd dnb_l    sky130_fd_sc_hd__inv_2
Xup_drn   g_up   up_l  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup_drp   g_up   up_l  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xupb_drn  g_upb  upb_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupb_drp  g_upb  upb_l vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_drn   g_dn   dn_l  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_drp   g_dn   dn_l  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
Xdnb_drn  g_dnb  dnb_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb_drp  g_dnb  dnb_l vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
Xup_out   out  g_upb psum vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 40 mV at 200 uA
Xup_dump  dump g_up  psum vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdn_out   out  g_dn  nsum vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ low drop keeps nsum still
Xdn_dump  dump g_dnb nsum vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
* Same topology as the integral pump's buffer, at five times its currents.
Xb_tail   btail iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 12.5 uA
Xb_in     bfa out  btail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_fb     bfb dump btail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_topa   bfa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 25 uA
Xb_topb   bfb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_fola   bx  bcas bfa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_folb   bd  bcas bfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_mira   bx  bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_mirb   bd  bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xb_r1     vdd   br1   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_r2     br1   br2   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_r3     br2   brc   vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Xb_cdio   bcas  bcas brc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb_csink  bcas  iref_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ 6.25 uA

Xb_cs     dump  bx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 8 mirror units at 51 uA
Xb_load   dump  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 51 uA
Xb_rz     dump  bz vss sky130_fd_pr__res_high_po w=0.35 l=1.8                                            $ cancels the Miller zero
Xb_cc     bz    bx sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                             $ 1 pF

Xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                           $ 1 pF takes the steering transients

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_pbias  pbias  vss 5f
Cw_kpb0   kpb0   vss 0.5f
Cw_kpb1   kpb1   vss 0.5f
Cw_kpb2   kpb2   vss 0.5f
Cw_kpb3   kpb3   vss 0.5f
Cw_kpb4   kpb4   vss 0.5f
Cw_kpb5   kpb5   vss 0.5f
Cw_sink0  sink0  vss 0.5f
Cw_sink1  sink1  vss 0.5f
Cw_sink2  sink2  vss 1f
Cw_sink3  sink3  vss 1f
Cw_sink4  sink4  vss 2f
Cw_sink5  sink5  vss 3f
Cw_src0   src0   vss 0.5f
Cw_src1   src1   vss 0.5f
Cw_src2   src2   vss 1f
Cw_src3   src3   vss 1f
Cw_src4   src4   vss 2f
Cw_src5   src5   vss 3f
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
Cw_up_l   up_l   vss 1f
Cw_upb_l  upb_l  vss 1f
Cw_dn_l   dn_l   vss 1f
Cw_dnb_l  dnb_l  vss 1f
Cw_g_up   g_up   vss 2f
Cw_g_upb  g_upb  vss 2f
Cw_g_dn   g_dn   vss 2f
Cw_g_dnb  g_dnb  vss 2f

.ends cp_prop
