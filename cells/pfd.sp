* ----------------------------------------------------------------------------
* pfd.sp               Tri-state phase detector with lock window
* ----------------------------------------------------------------------------
* Nine-gate NAND phase-frequency detector on inverted inputs, so it acts on
* the rising edges of ref and fb. Two inverters in the reset path stretch the
* reset pulse past the pump switching time, and the reset gate is doubled with
* its inputs in the opposite stack order. Two kit flip-flops sample the
* active-low pump states on delayed copies of the edges to give the late and
* early window flags. Each output pair splits after one inverter into a
* second inverter and a transmission gate of about the same delay, and both
* branches end in equal drivers, so up/upb and dn/dnb switch together.

.subckt pfd ref fb up upb dn dnb late early vdd vss

* ----------------------------------------------------------------------------
* Input inversion
* ----------------------------------------------------------------------------
Xref_inv   ref vss vss vdd vdd ref_n                         sky130_fd_sc_hd__inv_2
Xfb_inv    fb  vss vss vdd vdd fb_n                          sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Reference side
* ----------------------------------------------------------------------------
Xref_in    ref_n up_n vss vss vdd vdd ref_set                 sky130_fd_sc_hd__nand2_1
Xref_lat1  ref_set ref_hold vss vss vdd vdd ref_latch         sky130_fd_sc_hd__nand2_1
Xref_lat2  ref_latch reset_n vss vss vdd vdd ref_hold         sky130_fd_sc_hd__nand2_1
Xref_out_na up_n ref_set ref_out_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88  $ strong, keeps the pulse edges sharp
Xref_out_nb ref_out_s1 ref_latch ref_out_s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xref_out_nc ref_out_s2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xref_out_pa up_n ref_set vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_out_pb up_n ref_latch vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_out_pc up_n reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Feedback side
* ----------------------------------------------------------------------------
Xfb_in     fb_n dn_n vss vss vdd vdd fb_set                   sky130_fd_sc_hd__nand2_1
Xfb_lat1   fb_set fb_hold vss vss vdd vdd fb_latch            sky130_fd_sc_hd__nand2_1
Xfb_lat2   fb_latch reset_n vss vss vdd vdd fb_hold           sky130_fd_sc_hd__nand2_1
Xfb_out_na dn_n fb_set fb_out_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_nb fb_out_s1 fb_latch fb_out_s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_nc fb_out_s2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_pa dn_n fb_set vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_out_pb dn_n fb_latch vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_out_pc dn_n reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Reset request and delay
* ----------------------------------------------------------------------------
* The second gate takes the inputs in the opposite stack order, so the reset
* sees both sides in the same stack positions.
Xreset     ref_set ref_latch fb_set fb_latch vss vss vdd vdd reset_req  sky130_fd_sc_hd__nand4_1
Xreset_sw  fb_set fb_latch ref_set ref_latch vss vss vdd vdd reset_req  sky130_fd_sc_hd__nand4_1
Xrst_d1    reset_req vss vss vdd vdd rst_a                   sky130_fd_sc_hd__inv_1
Xrst_d2n   reset_n rst_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xrst_d2p   reset_n rst_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Lock window sampler
* ----------------------------------------------------------------------------
* The pumps balance with fb about 50 ps late, so the late clock carries two
* more inverters than the early clock to move the window towards that point.
Xlate_d1   ref_n vss vss vdd vdd late_a                      sky130_fd_sc_hd__inv_1
Xlate_d2   late_a vss vss vdd vdd late_b                     sky130_fd_sc_hd__clkdlybuf4s18_1
Xlate_d3   late_b vss vss vdd vdd late_c                     sky130_fd_sc_hd__clkdlybuf4s18_1
Xlate_d4   late_c vss vss vdd vdd late_d                     sky130_fd_sc_hd__inv_1
Xlate_d5   late_d vss vss vdd vdd late_e                     sky130_fd_sc_hd__inv_1
Xlate_d6   late_e vss vss vdd vdd late_f                     sky130_fd_sc_hd__inv_1
Xlate_d7   late_f vss vss vdd vdd late_clk                   sky130_fd_sc_hd__inv_1
Xlate_ff   late_clk dn_n vss vss vdd vdd late                 sky130_fd_sc_hd__dfxtp_1

Xerly_d1   fb_n vss vss vdd vdd early_a                      sky130_fd_sc_hd__inv_1
Xerly_d2   early_a vss vss vdd vdd early_b                   sky130_fd_sc_hd__clkdlybuf4s18_1
Xerly_d3   early_b vss vss vdd vdd early_c                   sky130_fd_sc_hd__clkdlybuf4s18_1
Xerly_d4   early_c vss vss vdd vdd early_d                   sky130_fd_sc_hd__inv_1
Xerly_d5   early_d vss vss vdd vdd early_clk                 sky130_fd_sc_hd__inv_1
Xerly_ff   early_clk up_n vss vss vdd vdd early               sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Up driver
* ----------------------------------------------------------------------------
Xup_split  up_n vss vss vdd vdd up_m                         sky130_fd_sc_hd__inv_2
Xup_inv    up_m vss vss vdd vdd up_i                         sky130_fd_sc_hd__inv_1
Xup_tgn    up_m vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88        $ stands in for Xup_inv
Xup_tgp    up_m vss up_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_drvn   up up_i vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88  $ four kit inv_4 fingers
Xup_drvp   up up_i vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb_drvn  upb up_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xupb_drvp  upb up_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Down driver
* ----------------------------------------------------------------------------
Xdn_split  dn_n vss vss vdd vdd dn_m                         sky130_fd_sc_hd__inv_2
Xdn_inv    dn_m vss vss vdd vdd dn_i                         sky130_fd_sc_hd__inv_1
Xdn_tgn    dn_m vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88        $ stands in for Xdn_inv
Xdn_tgp    dn_m vss dn_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_drvn   dn dn_i vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdn_drvp   dn dn_i vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb_drvn  dnb dn_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdnb_drvp  dnb dn_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_ref_n        ref_n        vss 1.5f
Cw_fb_n         fb_n         vss 1.5f
Cw_ref_set      ref_set      vss 1.5f
Cw_ref_latch    ref_latch    vss 1.5f
Cw_ref_hold     ref_hold     vss 1.0f
Cw_ref_out_s1   ref_out_s1   vss 0.5f
Cw_ref_out_s2   ref_out_s2   vss 0.5f
Cw_up_n         up_n         vss 2.0f
Cw_fb_set       fb_set       vss 1.5f
Cw_fb_latch     fb_latch     vss 1.5f
Cw_fb_hold      fb_hold      vss 1.0f
Cw_fb_out_s1    fb_out_s1    vss 0.5f
Cw_fb_out_s2    fb_out_s2    vss 0.5f
Cw_dn_n         dn_n         vss 2.0f
Cw_reset_req    reset_req    vss 1.0f
Cw_rst_a        rst_a        vss 0.5f
Cw_reset_n      reset_n      vss 2.5f
Cw_late_a       late_a       vss 0.5f
Cw_late_b       late_b       vss 0.5f
Cw_late_c       late_c       vss 0.5f
Cw_late_d       late_d       vss 0.5f
Cw_late_e       late_e       vss 0.5f
Cw_late_f       late_f       vss 0.5f
Cw_late_clk     late_clk     vss 0.5f
Cw_early_a      early_a      vss 0.5f
Cw_early_b      early_b      vss 0.5f
Cw_early_c      early_c      vss 0.5f
Cw_early_d      early_d      vss 0.5f
Cw_early_clk    early_clk    vss 0.5f
Cw_up_m         up_m         vss 1.0f
Cw_up_i         up_i         vss 0.5f
Cw_up_t         up_t         vss 0.5f
Cw_dn_m         dn_m         vss 1.0f
Cw_dn_i         dn_i         vss 0.5f
Cw_dn_t         dn_t         vss 0.5f

.ends pfd
