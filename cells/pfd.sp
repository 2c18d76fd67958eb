* ----------------------------------------------------------------------------
* pfd.sp               Tri-state phase detector with lock window
* ----------------------------------------------------------------------------
* Nine-gate NAND phase-frequency detector on inverted inputs, so it acts on
* the rising edges of ref and fb. The reset passes two kit NAND4 gates and
* two inverters, the first with a weak high-threshold pull-up, which keeps the
* pump window within 150 to 250 ps over the corners. Each state signal is
* split into an aligned complementary pair whose drivers have equal rise and
* fall times, so both switches of a steering pair change at the same instant.
* Two kit flip-flops give the window flags: late samples fb on a copy of ref
* delayed by five inverters, and early samples ref on a delayed copy of fb.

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
Xref_out_pa up_n ref_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_out_pb up_n ref_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_out_pc up_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Feedback side
* ----------------------------------------------------------------------------
Xfb_in     fb_n dn_n vss vss vdd vdd fb_set                   sky130_fd_sc_hd__nand2_1
Xfb_lat1   fb_set fb_hold vss vss vdd vdd fb_latch            sky130_fd_sc_hd__nand2_1
Xfb_lat2   fb_latch reset_n vss vss vdd vdd fb_hold           sky130_fd_sc_hd__nand2_1
Xfb_out_na dn_n fb_set fb_out_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_nb fb_out_s1 fb_latch fb_out_s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_nc fb_out_s2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xfb_out_pa dn_n fb_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_out_pb dn_n fb_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_out_pc dn_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Reset request and delay
* ----------------------------------------------------------------------------
* The second gate takes the inputs in the opposite stack order, so the reset
* sees both sides in the same stack positions.
Xreset     ref_set ref_latch fb_set fb_latch vss vss vdd vdd reset_req  sky130_fd_sc_hd__nand4_2
Xreset_sw  fb_set fb_latch ref_set ref_latch vss vss vdd vdd reset_req  sky130_fd_sc_hd__nand4_2

* The high-threshold pull-up slows less at 105 C than the other gates, so the
* window grows 1.56 times from ff_n40C_1v89 to ss_105C_1v71, against 1.63
* with a standard device, which leaves about 6 ps to each end of the range.
Xrst_sn    rst_a reset_req vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ fast release
Xrst_sp    rst_a reset_req vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38       $ sets most of the delay
Xrst_d2n   reset_n rst_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrst_d2p   reset_n rst_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Lock window sampler
* ----------------------------------------------------------------------------
* The input itself is sampled, not the pump state, because the reset clears
* the state within a flip-flop setup time of the sampling edge at the slow
* corner. Five inv_2 stages put the thresholds near +-100 ps at tt.
Xlate_d1   ref_n     vss vss vdd vdd late_a          sky130_fd_sc_hd__inv_2
Xlate_d2   late_a    vss vss vdd vdd late_b          sky130_fd_sc_hd__inv_2
Xlate_d3   late_b    vss vss vdd vdd late_c          sky130_fd_sc_hd__inv_2
Xlate_d4   late_c    vss vss vdd vdd late_d          sky130_fd_sc_hd__inv_2
Xlate_d5   late_d    vss vss vdd vdd late_clk        sky130_fd_sc_hd__inv_2
Xlate_ff   late_clk  fb_n vss vss vdd vdd late       sky130_fd_sc_hd__dfxtp_1

Xerly_d1   fb_n      vss vss vdd vdd early_a         sky130_fd_sc_hd__inv_2
Xerly_d2   early_a   vss vss vdd vdd early_b         sky130_fd_sc_hd__inv_2
Xerly_d3   early_b   vss vss vdd vdd early_c         sky130_fd_sc_hd__inv_2
Xerly_d4   early_c   vss vss vdd vdd early_d         sky130_fd_sc_hd__inv_2
Xerly_d5   early_d   vss vss vdd vdd early_clk       sky130_fd_sc_hd__inv_2
Xerly_ff   early_clk ref_n vss vss vdd vdd early     sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Aligned pairs
* ----------------------------------------------------------------------------
* Each state signal is split into an inverter pair and a transmission gate
* with one inverter. The inverters have balanced strengths, so each path
* holds one rise and one fall per edge, and weak cross-coupled inverters pull
* the two outputs together.
Xup_san    up_s  up_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xup_sap    up_s  up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78        $ rise equals fall
Xup_an     up_pa up_s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xup_ap     up_pa up_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xup_tgn    up_n vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88       $ stands in for Xup_san
Xup_tgp    up_n vss up_t vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xup_bn     up_pb up_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xup_bp     up_pb up_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xup_x1n    up_pb up_pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ weak, aligns only
Xup_x1p    up_pb up_pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_x2n    up_pa up_pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xup_x2p    up_pa up_pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xdn_san    dn_s  dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdn_sap    dn_s  dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xdn_an     dn_pa dn_s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdn_ap     dn_pa dn_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xdn_tgn    dn_n vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdn_tgp    dn_n vss dn_t vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xdn_bn     dn_pb dn_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdn_bp     dn_pb dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
Xdn_x1n    dn_pb dn_pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn_x1p    dn_pb dn_pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_x2n    dn_pa dn_pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn_x2p    dn_pa dn_pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Rise and fall are equal. The down drivers are half as strong again as the
* up drivers, which balances the integral pump's charge at mid-range.
Xup_dn     up  up_pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup_dp     up  up_pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
Xupb_dn    upb up_pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb_dp    upb up_pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

Xdn_dn     dn  dn_pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_dp     dn  dn_pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.73 as=0.73 pd=5.58 ps=5.58
Xdnb_dn    dnb dn_pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb_dp    dnb dn_pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_ref_n        ref_n        vss  1.5f
Cw_fb_n         fb_n         vss  1.5f
Cw_ref_set      ref_set      vss  1.5f
Cw_ref_latch    ref_latch    vss  1.5f
Cw_ref_hold     ref_hold     vss  1.0f
Cw_ref_out_s1   ref_out_s1   vss  0.5f
Cw_ref_out_s2   ref_out_s2   vss  0.5f
Cw_up_n         up_n         vss  2.0f
Cw_fb_set       fb_set       vss  1.5f
Cw_fb_latch     fb_latch     vss  1.5f
Cw_fb_hold      fb_hold      vss  1.0f
Cw_fb_out_s1    fb_out_s1    vss  0.5f
Cw_fb_out_s2    fb_out_s2    vss  0.5f
Cw_dn_n         dn_n         vss  2.0f
Cw_reset_req    reset_req    vss  1.0f
Cw_rst_a        rst_a        vss  0.5f
Cw_reset_n      reset_n      vss  2.5f
Cw_late_a       late_a       vss  0.5f
Cw_late_b       late_b       vss  0.5f
Cw_late_c       late_c       vss  0.5f
Cw_late_d       late_d       vss  0.5f
Cw_late_clk     late_clk     vss  0.5f
Cw_early_a      early_a      vss  0.5f
Cw_early_b      early_b      vss  0.5f
Cw_early_c      early_c      vss  0.5f
Cw_early_d      early_d      vss  0.5f
Cw_early_clk    early_clk    vss  0.5f
Cw_up_s         up_s         vss  0.5f
Cw_up_t         up_t         vss  0.5f
Cw_up_pa        up_pa        vss  1.0f
Cw_up_pb        up_pb        vss  1.0f
Cw_dn_s         dn_s         vss  0.5f
Cw_dn_t         dn_t         vss  0.5f
Cw_dn_pa        dn_pa        vss  1.0f
Cw_dn_pb        dn_pb        vss  1.0f

.ends pfd
