* ----------------------------------------------------------------------------
* bias.sp              Bias generator and preset reference ladder
* ----------------------------------------------------------------------------
* A beta multiplier (an NMOS pair of ratio 4 over a res_high_po source resistor
* and a PMOS mirror) sets one 25 uA current. Its rails feed the CML tail
* reference and the tails of the two OTAs. A start-up leg pulls the PMOS rail
* down while the NMOS rail is still low.
* The pump reference and the tank reference are separate loops of the same
* kind, in which a five-transistor OTA and an NMOS follower hold a fixed
* fraction of vdd across res_high_po, so each current is VDD/R. The pump
* reference forces two copies of the loop filter's R_p, so I_u*R_p tracks vdd.
* The tank reference sets 100 uA in a PMOS diode, whose copies feed the
* diode-connected nfet_g5v0d10v5 replica that gives the oscillator gate bias
* and, through an NMOS turnaround, the reference leg of the PMOS tank current
* mirror, so the gate bias tracks the tank current at every corner. The
* preset taps come from two ladders of res_high_po in the ratio 5:4:4:5. With en low
* every bias rail is clamped to its off rail, while the ladders and the
* reference dividers stay powered so that vcm is settled before en.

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
Xstart_pu   start      en_b       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=3     ad=0.1218 as=0.1218 pd=1.42   ps=1.42            $ 3 to 5.5 uA, kicks the core within 10 ns of en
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
* Tank reference
* ----------------------------------------------------------------------------
* The loop has its own divider and OTA rather than a copy of the pump
* reference. Gate load on vref or force_top slows the pump reference start-up
* (doc/failures.rst 5.4 and 5.7), and tank ripple through a shared diode would
* reach iref_cp.
* The forced resistor is two short segments, because the contact heads spread
* 12.5% without a temperature coefficient. Against a long R_p copy this moved
* the tank current at ff_n40C_1v89 from +19.4% to +17.2% of tt (schematic).
* reference divider
Xtank_top   vdd        tank_vref  vss               sky130_fd_pr__res_high_po    w=0.35  l=307                                                    $ 5 uA
Xtank_bot   tank_vref  vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=59.7                                                   $ tank_vref = 0.165 vdd
Xtank_vc    tank_vref  vss                          sky130_fd_pr__cap_mim_m3_1   w=11    l=11

* OTA, as the pump reference's
Xtank_tail  tank_tail  pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58           $ 1 x core, for the loop's start-up before settle falls
Xtank_pa    tank_mir   tank_vref  tank_tail tank_tail sky130_fd_pr__pfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58           $ area for offset
Xtank_pb    tank_ota   tank_force tank_tail tank_tail sky130_fd_pr__pfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
Xtank_na    tank_mir   tank_mir   vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
Xtank_nb    tank_ota   tank_mir   vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
Xtank_cc    tank_ota   vss                          sky130_fd_pr__cap_mim_m3_1   w=11    l=11                                                     $ dominant pole
Xoff_tank_ota tank_ota en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* follower and forced resistor
Xtank_fol   tank_pd    tank_ota   tank_force vss    sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2      $ as the pump follower, at twice its current
Xtank_ra    tank_force tank_rmid  vss               sky130_fd_pr__res_high_po    w=0.35  l=0.52                                                   $ 2.96 kohm with Xtank_rb, 100 uA
Xtank_rb    tank_rmid  vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=0.52

* PMOS diode and its copies
* The follower cannot sink into Xtank_dio directly. That diode needs 1.48 V of
* Vsg at ss_n40C_1v71, which left the follower no headroom and opened the
* loop (doc/failures.rst 5.9). Long PMOS fingers at 25 uA need 1.30 V there,
* which leaves the follower 0.13 V against its 0.10 V of vdsat (schematic).
Xtank_pdio  tank_pd    tank_pd    vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4      $ 100 uA, long L for mirror accuracy
Xtank_cp    tank_nd    tank_pd    vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4      $ copy for the turnaround
Xtank_ndio  tank_nd    tank_nd    vss      vss      sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4      $ matches Xtank_ref
Xoff_tank_pd tank_pd   en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xoff_tank_nd tank_nd   en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire estimates
Cw_tank_vref   tank_vref   vss  5f
Cw_tank_tail   tank_tail   vss  2f
Cw_tank_mir    tank_mir    vss  2f
Cw_tank_ota    tank_ota    vss  5f
Cw_tank_force  tank_force  vss  5f
Cw_tank_pd     tank_pd     vss  10f
Cw_tank_nd     tank_nd     vss  10f

* ----------------------------------------------------------------------------
* Oscillator gate bias
* ----------------------------------------------------------------------------
* The replica runs at the current density of the core pair at 10.3 mA (25.7 uA
* per um of width), so the pair takes the whole tank current in saturation
* before it starts. Its current is a copy of the tank reference, so the
* density follows the tank current over the corners. The gate bias moves the
* frequency, so the replica's noise is filtered below about 15 kHz. A
* transmission gate shorts the filter while settle is high. The replica runs
* at 100 uA, because the gate coil, the gate tank and Xosc_c hang about 7 pF
* on vg_osc, which 25 uA took 0.3 us to charge.
Xosc_p      vg_rep     tank_pd    vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4      $ 1 x tank reference, 100 uA
Xosc_n      vg_rep     vg_rep     vss      vss      sky130_fd_pr__nfet_g5v0d10v5 w=0.97  l=0.5   ad=0.2813 as=0.2813 pd=2.52   ps=2.52   m=4      $ 25.7 uA/um, as the core pair
Xosc_rf     vg_rep     vg_osc     vss               sky130_fd_pr__res_high_po    w=0.35  l=2000                                                   $ 2 Mohm, vg_osc draws no current
Xosc_swn    vg_osc     settle     vg_rep   vss      sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
Xosc_swp    vg_osc     settle_b   vg_rep   vdd      sky130_fd_pr__pfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
Xosc_c      vg_osc     vss                          sky130_fd_pr__cap_mim_m3_1   w=36    l=36                                                     $ 2.3 pF at cap low
Xosc_cr     vg_rep     vss                          sky130_fd_pr__cap_mim_m3_1   w=20    l=20                                                     $ keeps the tank ripple off the diode
Xoff_osc    vg_rep     en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire estimates
Cw_vg_rep      vg_rep      vss  5f

* ----------------------------------------------------------------------------
* Tank current source
* ----------------------------------------------------------------------------
* The oscillator turns tank current into frequency, and the mirror copies the
* tank reference's noise about 100 times, so the output gates are filtered below
* about 10 kHz. The output sits on the drain coil's centre tap, where its
* capacitance is part of the common-mode resonance, so it is made of narrow,
* short fingers (0.21 pF at tt against 0.39 pF for the same current in w=10
* l=0.5 fingers). A transmission gate shorts the filter while settle is high,
* from en for 0.25 to 0.5 us, to keep the tank current's start-up.
Xtank_ref   tank_gate  tank_nd    vss      vss      sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4      $ 1 x tank reference, 100 uA
Xtank_dio   tank_gate  tank_gate  vdd      vdd      sky130_fd_pr__pfet_01v8      w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
Xtank_rf    tank_gate  tank_filt  vss               sky130_fd_pr__res_high_po    w=0.35  l=2000                                                   $ 2 Mohm
Xtank_swn   tank_gate  settle     tank_filt vss     sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58           $ the filter starts at vdd
Xtank_swp   tank_gate  settle_b   tank_filt vdd     sky130_fd_pr__pfet_01v8      w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
Xtank_out   itank      tank_filt  vdd      vdd      sky130_fd_pr__pfet_01v8      w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=113    $ 10.1 mA at tt; narrow for 0.21 pF on the centre tap
Xtank_c     tank_filt  vdd                          sky130_fd_pr__cap_mim_m3_1   w=50    l=50                                                     $ also holds Vsg against tank ripple
Xoff_tank   tank_gate  en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* settle pulse
Xset_r      en         set_dly    vss               sky130_fd_pr__res_high_po    w=0.35  l=600                                                    $ with Xset_c, 0.25 to 0.5 us to the threshold
Xset_c      set_dly    vss                          sky130_fd_pr__cap_mim_m3_1   w=20    l=20
Xset_rst    set_dly    en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42            $ holds settle high while en is low
Xset_p      settle     set_dly    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_n      settle     set_dly    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
Xset_bp     settle_b   settle     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_bn     settle_b   settle     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* wire estimates
Cw_tank_filt   tank_filt   vss  30f
Cw_set_dly     set_dly     vss  3f
Cw_settle      settle      vss  3f
Cw_settle_b    settle_b    vss  3f

* ----------------------------------------------------------------------------
* Pump reference
* ----------------------------------------------------------------------------
* reference divider
* The trim sets Kp from the proportional chord over vcm +- 0.4 V, which reads
* 0.86 to 0.90 of the local gain that the loop sees at vcm (vco bench, tt to
* ff). The divider scales the pump unit by 0.885, that ratio, so that the
* trimmed I_p*R_p*k_vp holds on the local gain.
Xdiv_top    vdd        vref       vss               sky130_fd_pr__res_high_po    w=0.35  l=313.21                                                 $ 5 uA
Xdiv_bot    vref       vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=46.79                                                  $ vref = 0.132 vdd, 0.885 of 0.149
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

* follower and two R_p copies
* Each copy must match the filter's R_p exactly (res_high_po w=0.35 l=9.8),
* heads included, for I_u*R_p to track vdd across the resistor corners.
Xforce_n    force_top  ota_out    force    vss      sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2      $ low threshold keeps ota_out below the tail; m=2 holds Vgs at eight units
Xrref       force      vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8                                                    $ 22 uA, four pump units
Xrref_b     force      vss        vss               sky130_fd_pr__res_high_po    w=0.35  l=9.8                                                    $ four more, for the diode's speed below

* copy to the pump mirror diode
* The diode carries eight pump units, so its transconductance settles the pump
* mirror gates with a time constant of about 15 ns. At four units it was
* 25 ns, and the kick that the pump cells' own bias gives iref_cp as it comes
* up then decayed past the start-up budget at ss.
Xcopy_dio   force_top  force_top  vdd      vdd      sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58  m=8      $ same Vsd as Xcopy_out
Xcopy_out   iref_cp    force_top  vdd      vdd      sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58  m=8      $ eight units
Xoff_copy   force_top  en         vdd      vdd      sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xcp_n       iref_cp    iref_cp    vss      vss      sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58  m=4      $ four units, each pump unit copies one
Xcp_n_b     iref_cp    iref_cp    vss      vss      sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58  m=4      $ four more, for the eight-unit copy
Xoff_cp     iref_cp    en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* pump gate precharge
* The pumps hang about 8 pF of mirror gates on iref_cp. A 100 uA copy of the
* core current charges them until a unit copy of the diode carries 90% of a
* pump unit, which leaves about 5 mV for the diode to settle. The threshold
* is a copy of the reference itself, so it holds at every corner.
Xboost_ref  boost      force_top  vdd      vdd      sky130_fd_pr__pfet_01v8      w=7.2   l=2     ad=2.09   as=2.09   pd=14.98  ps=14.98           $ 0.9 of a pump unit
Xboost_pd   boost      iref_cp    vss      vss      sky130_fd_pr__nfet_01v8      w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58           $ copy of one Xcp_n unit
Xboost_off  boost      en_b       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xboost_src  boost_s    pbias      vdd      vdd      sky130_fd_pr__pfet_01v8      w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4      $ 4 x core, 100 uA
Xboost_n    boost_s    boost      iref_cp  vss      sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Preset ladders
* ----------------------------------------------------------------------------
* Two ladders of four res_high_po segments in the ratio 5:4:4:5. The integral
* taps have a ladder of their own, so a preset of C_i never pulls vcm and its
* 20 pF, which would hold every tap for several of its time constants.
Xlad_top    vdd        vp_hi      vss               sky130_fd_pr__res_high_po    w=4.5   l=20.8                                                   $ 5 units, 315 uA ladder
Xlad_hi     vp_hi      vcm        vss               sky130_fd_pr__res_high_po    w=4.5   l=16.4                                                   $ 4 units
Xlad_lo     vcm        vp_lo      vss               sky130_fd_pr__res_high_po    w=4.5   l=16.4                                                   $ 4 units
Xlad_bot    vp_lo      vss        vss               sky130_fd_pr__res_high_po    w=4.5   l=20.8                                                   $ 5 units
Xvcm_c      vcm        vss                          sky130_fd_pr__cap_mim_m3_1   w=100   l=100                                                    $ 20 pF, takes the R_p current

Xint_top    vdd        v_hi       vss               sky130_fd_pr__res_high_po    w=4.5   l=20.8                                                   $ 315 uA, about 1.15 kohm at a tap
Xint_hi     v_hi       v_mid      vss               sky130_fd_pr__res_high_po    w=4.5   l=16.4
Xint_lo     v_mid      v_lo       vss               sky130_fd_pr__res_high_po    w=4.5   l=16.4
Xint_bot    v_lo       vss        vss               sky130_fd_pr__res_high_po    w=4.5   l=20.8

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
Cw_boost_s     boost_s     vss  2f

.ends bias
