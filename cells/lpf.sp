* ----------------------------------------------------------------------------
* lpf.sp               Dual-path loop filter with preset switches
* ----------------------------------------------------------------------------
* The proportional node carries R_p to vcm, and the varactor load on it acts
* as C_p. The integral node carries C_i to ground. Transmission gates, decoded
* from the two preset fields by kit gates, force either node to one of three
* ladder voltages. A transmission gate in series with R_p opens while
* preset_p is asserted, so the ladder charges vtune_p alone and the
* proportional preset holds exactly the ladder voltage with no current
* through R_p.

.subckt lpf vtune_p vtune_i vcm preset_p0 preset_p1 preset_i0 preset_i1 v_lo v_mid v_hi vp_lo vp_hi vdd vss

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------
Xrp       rp_mid vcm vss sky130_fd_pr__res_high_po w=0.35 l=9.4        $ 10.3 kohm, 10.7 kohm with the switch
Xrp_tgn   vtune_p p_run rp_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 0.4 kohm at tt
Xrp_tgp   vtune_p p_run_n rp_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ small, vtune_p sits near vcm

* No C_p is drawn. The proportional varactors load vtune_p with 0.65 to
* 1.11 pF (loop bench, ss to ff), more than the 0.58 pF that puts the third
* pole at 8 fc with R_p, so their own capacitance with the pump output and
* the switches is the pole's capacitor.

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------
Xci1      vtune_i vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2         $ 1 pF of 4
Xci2      vtune_i vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xci3      vtune_i vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xci4      vtune_i vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ----------------------------------------------------------------------------
* Proportional preset decode
* ----------------------------------------------------------------------------
Xpd_inv0  preset_p0 vss vss vdd vdd p0_n                 sky130_fd_sc_hd__inv_1
Xpd_inv1  preset_p1 vss vss vdd vdd p1_n                 sky130_fd_sc_hd__inv_1
Xpd_lo    p1_n preset_p0 vss vss vdd vdd p_lo_n          sky130_fd_sc_hd__nand2_1
Xpd_cm    preset_p1 p0_n vss vss vdd vdd p_cm_n          sky130_fd_sc_hd__nand2_1
Xpd_hi    preset_p1 preset_p0 vss vss vdd vdd p_hi_n     sky130_fd_sc_hd__nand2_1
Xpd_loi   p_lo_n vss vss vdd vdd p_lo                    sky130_fd_sc_hd__inv_1
Xpd_cmi   p_cm_n vss vss vdd vdd p_cm                    sky130_fd_sc_hd__inv_1
Xpd_hii   p_hi_n vss vss vdd vdd p_hi                    sky130_fd_sc_hd__inv_1
Xpd_run   preset_p1 preset_p0 vss vss vdd vdd p_run      sky130_fd_sc_hd__nor2_1
Xpd_runi  p_run vss vss vdd vdd p_run_n                  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Proportional preset gates
* ----------------------------------------------------------------------------
Xpg_lon   vtune_p p_lo   vp_lo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ C_p only
Xpg_lop   vtune_p p_lo_n vp_lo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpg_cmn   vtune_p p_cm   vcm   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpg_cmp   vtune_p p_cm_n vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpg_hin   vtune_p p_hi   vp_hi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpg_hip   vtune_p p_hi_n vp_hi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Integral preset decode
* ----------------------------------------------------------------------------
Xid_inv0  preset_i0 vss vss vdd vdd i0_n                 sky130_fd_sc_hd__inv_1
Xid_inv1  preset_i1 vss vss vdd vdd i1_n                 sky130_fd_sc_hd__inv_1
Xid_lo    i1_n preset_i0 vss vss vdd vdd i_lo_n          sky130_fd_sc_hd__nand2_1
Xid_mid   preset_i1 i0_n vss vss vdd vdd i_mid_n         sky130_fd_sc_hd__nand2_1
Xid_hi    preset_i1 preset_i0 vss vss vdd vdd i_hi_n     sky130_fd_sc_hd__nand2_1
Xid_loi   i_lo_n vss vss vdd vdd i_lo                    sky130_fd_sc_hd__inv_1
Xid_midi  i_mid_n vss vss vdd vdd i_mid                  sky130_fd_sc_hd__inv_1
Xid_hii   i_hi_n vss vss vdd vdd i_hi                    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Integral preset gates
* ----------------------------------------------------------------------------
Xig_lon   vtune_i i_lo    v_lo  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ lvt conducts at mid-rail
Xig_lop   vtune_i i_lo_n  v_lo  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xig_midn  vtune_i i_mid   v_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xig_midp  vtune_i i_mid_n v_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xig_hin   vtune_i i_hi    v_hi  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xig_hip   vtune_i i_hi_n  v_hi  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_rp_mid   rp_mid   vss 2f
Cw_p0_n     p0_n     vss 0.5f
Cw_p1_n     p1_n     vss 0.5f
Cw_p_lo_n   p_lo_n   vss 1f
Cw_p_cm_n   p_cm_n   vss 1f
Cw_p_hi_n   p_hi_n   vss 1f
Cw_p_lo     p_lo     vss 1f
Cw_p_cm     p_cm     vss 1f
Cw_p_hi     p_hi     vss 1f
Cw_p_run    p_run    vss 1f
Cw_p_run_n  p_run_n  vss 1f
Cw_i0_n     i0_n     vss 0.5f
Cw_i1_n     i1_n     vss 0.5f
Cw_i_lo_n   i_lo_n   vss 1f
Cw_i_mid_n  i_mid_n  vss 1f
Cw_i_hi_n   i_hi_n   vss 1f
Cw_i_lo     i_lo     vss 1f
Cw_i_mid    i_mid    vss 1f
Cw_i_hi     i_hi     vss 1f

.ends lpf
