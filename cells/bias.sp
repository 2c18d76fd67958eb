* ----------------------------------------------------------------------------
* bias.sp              Bias generator and preset reference ladder
* ----------------------------------------------------------------------------
* A beta multiplier (an NMOS pair of ratio 4 over a res_high_po source resistor
* and a PMOS mirror) sets one 25 uA current. Its rails feed the CML tail
* reference, a diode-connected nfet_g5v0d10v5 replica that gives the
* oscillator gate bias, and the reference leg of the PMOS tank current mirror.
* A start-up leg pulls the PMOS rail down while the NMOS rail is still low.
* The pump reference is a separate loop, in which a five-transistor OTA and an
* NMOS follower hold a fixed fraction of vdd across four copies of the loop
* filter's R_p, so the pump unit current is VDD/R and I_u*R_p tracks vdd. The
* preset ladder is four res_high_po segments in the ratio 5:4:4:5. With en low
* every bias rail is clamped to its off rail, while the ladder and the
* reference divider stay powered so that vcm is settled before en.

.subckt bias en iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Xen_p       en_b       en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xen_n       en_b       en         vss      vss      sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* core
Xcore_n1    nbias      nbias      vss      vss      sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58            $ 25 uA unit
Xcore_n2    pbias      nbias      core_src vss      sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4      $ ratio 4
Xcore_p1    nbias      pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58           $ long L for mirror accuracy
Xcore_p2    pbias      pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58
Xcore_rs    core_src   vss        vss               sky130_fd_pr__res_high_po    w=1     l=10.7                                                   $ sets 25 uA

* start-up
Xstart_pu   start      en_b       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=10    ad=0.1218 as=0.1218 pd=1.42   ps=1.42            $ weak, about 0.3 uA
Xstart_pd   start      nbias      vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58            $ overrides the pull-up once nbias is up
Xstart_off  start      en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xstart_kick pbias      start      vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58

* off clamps
Xoff_nbias  nbias      en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xoff_pbias  pbias      en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* CML tail reference
* ----------------------------------------------------------------------------
Xcml_p      nb_cml     pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4      $ 4 x core, 100 uA
Xcml_n      nb_cml     nb_cml     vss      vss      sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58            $ mirrored by the CML tails
Xoff_cml    nb_cml     en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Oscillator gate bias
* ----------------------------------------------------------------------------
* The replica runs in strong inversion at 25 uA, about 0.35 V above the
* threshold of the core pair, which the core needs to start. Trim vg_osc by
* the width of Xosc_n (1.07 V at w=2, 0.97 V at w=4).
Xosc_p      vg_osc     pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58           $ 1 x core, 25 uA
Xosc_n      vg_osc     vg_osc     vss      vss      sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58            $ 1.2 V at tt, starts the core
Xosc_c      vg_osc     vss                          sky130_fd_pr__cap_mim_m3_1   w=36    l=36                                                     $ 2.3 pF at cap low
Xoff_osc    vg_osc     en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Tank current source
* ----------------------------------------------------------------------------
Xtank_ref   tank_gate  nbias      vss      vss      sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4      $ 4 x core, 100 uA
Xtank_dio   tank_gate  tank_gate  vdd      vdd      sky130_fd_pr__pfet_01v8      w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
Xtank_out   itank      tank_gate  vdd      vdd      sky130_fd_pr__pfet_01v8      w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=84     $ 84 x reference, 8 mA
Xtank_c     tank_gate  vdd                          sky130_fd_pr__cap_mim_m3_1   w=50    l=50                                                     $ holds Vsg against tank ripple
Xoff_tank   tank_gate  en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Pump reference
* ----------------------------------------------------------------------------
* reference divider
Xdiv_top    vdd        vref       vss               sky130_fd_pr__res_high_po    w=0.35  l=307                                                    $ 5 uA
Xdiv_bot    vref       vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=53                                                     $ vref = 0.149 vdd
Xdiv_c      vref       vss                          sky130_fd_pr__cap_mim_m3_1   w=11    l=11

* OTA
* The pair sits in its own well, tied to the tail, to keep the tail out of
* triode at 1.71 V. A standard PMOS needs about 1.1 V of gate drive here.
Xota_tail   ota_tail   pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58           $ 0.5 x core
Xota_pa     ota_mirror vref       ota_tail ota_tail sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58           $ area for offset
Xota_pb     ota_out    force      ota_tail ota_tail sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
Xota_na     ota_mirror ota_mirror vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
Xota_nb     ota_out    ota_mirror vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
Xota_cc     ota_out    vss                          sky130_fd_pr__cap_mim_m3_1   w=11    l=11                                                     $ dominant pole
Xoff_ota    ota_out    en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* follower and four R_p copies
* Each copy must match the filter's R_p exactly (res_high_po w=0.35 l=9.8),
* heads included, for I_u*R_p to track vdd across the resistor corners.
Xforce_n    force_top  ota_out    force    vss      sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58           $ low threshold keeps ota_out below the tail
Xrref1      force      rref1      vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8
Xrref2      rref1      rref2      vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8
Xrref3      rref2      rref3      vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8
Xrref4      rref3      vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8

* copy to the pump mirror diode
Xcopy_dio   force_top  force_top  vdd      vdd      sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58           $ same Vsd as Xcopy_out
Xcopy_out   iref_cp    force_top  vdd      vdd      sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
Xoff_copy   force_top  en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xcp_n       iref_cp    iref_cp    vss      vss      sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58           $ mirrored by the pumps
Xoff_cp     iref_cp    en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* pump gate precharge
* The pumps hang about 6 pF of mirror gates on iref_cp, which 6.25 uA alone
* takes about 0.6 us to charge. A follower lifts the node until a copy of the
* diode, carrying a twentieth of its current, turns the follower off. It then
* stays reverse biased.
Xboost_pu   boost      en_b       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=10    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xboost_pd   boost      iref_cp    vss      vss      sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58           $ copy of Xcp_n
Xboost_off  boost      en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xboost_n    vdd        boost      iref_cp  vss      sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Preset ladder
* ----------------------------------------------------------------------------
Xlad_top    vdd        v_hi       vss               sky130_fd_pr__res_high_po    w=1     l=20.8                                                   $ 5 units, 70 uA ladder
Xlad_hi     v_hi       vcm        vss               sky130_fd_pr__res_high_po    w=1     l=16.4                                                   $ 4 units
Xlad_lo     vcm        v_lo       vss               sky130_fd_pr__res_high_po    w=1     l=16.4                                                   $ 4 units
Xlad_bot    v_lo       vss        vss               sky130_fd_pr__res_high_po    w=1     l=20.8                                                   $ 5 units
Xvcm_c      vcm        vss                          sky130_fd_pr__cap_mim_m3_1   w=100   l=100                                                    $ 20 pF, takes the R_p current

* metal straps to the shared taps (wire estimates)
Rw_vp_hi    v_hi       vp_hi      5
Rw_v_mid    vcm        v_mid      5
Rw_vp_lo    v_lo       vp_lo      5

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_en_b        en_b        vss  3f
Cw_nbias       nbias       vss  10f
Cw_pbias       pbias       vss  10f
Cw_core_src    core_src    vss  3f
Cw_start       start       vss  2f
Cw_boost       boost       vss  2f
Cw_tank_gate   tank_gate   vss  30f
Cw_vref        vref        vss  5f
Cw_ota_tail    ota_tail    vss  2f
Cw_ota_mirror  ota_mirror  vss  2f
Cw_ota_out     ota_out     vss  5f
Cw_force_top   force_top   vss  5f
Cw_force       force       vss  5f
Cw_rref1       rref1       vss  1f
Cw_rref2       rref2       vss  1f
Cw_rref3       rref3       vss  1f

.ends bias
