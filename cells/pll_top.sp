* ----------------------------------------------------------------------------
* pll_top.sp           Clock PLL top level
* ----------------------------------------------------------------------------
* The detector compares ref with fbi and drives the proportional and integral
* pumps, which charge vtune_p (R_p and C_p to vcm) and vtune_i (C_i). The
* oscillator drives the CML divide-by-two straight from its drains. Four
* CML-to-CMOS buffers deliver I, IB, Q and QB into clock-tree stages, and a
* fifth takes Q into the two TSPC stages and the Johnson divide-by-four. A
* sixth buffer on I balances the latch loads.

.subckt pll_top ref en rst_div band0 band1 band2 band3 mode kp0 kp1 kp2 kp3 kp4 kp5 ki0 ki1 ki2 ki3 ki4
+ preset_p0 preset_p1 preset_i0 preset_i1 clk_i clk_ib clk_q clk_qb fbi fbq late early vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias  en iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd vss  bias

* ----------------------------------------------------------------------------
* Detector, pumps and filter
* ----------------------------------------------------------------------------
Xpfd   ref fbi up upb dn dnb late early vdd vss  pfd
Xcpp   up upb dn dnb kp0 kp1 kp2 kp3 kp4 kp5 iref_cp vtune_p vdd vss  cp_prop
Xcpi   up upb dn dnb ki0 ki1 ki2 ki3 ki4 iref_cp vtune_i vdd vss  cp_int
Xlpf   vtune_p vtune_i vcm preset_p0 preset_p1 preset_i0 preset_i1 v_lo v_mid v_hi vp_lo vp_hi vdd vss  lpf

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xvco   d1 d2 vtune_i vtune_p vcm band0 band1 band2 band3 mode itank vg_osc vdd vss  vco

* ----------------------------------------------------------------------------
* Quadrature divider and delivered phases
* ----------------------------------------------------------------------------
Xdiv     d1 d2 ip in qp qn nb_cml vdd vss  div_cml
Xbuf_i   ip in clk_i_drive  nb_cml vdd vss  cml2cmos
Xbuf_ib  in ip clk_ib_drive nb_cml vdd vss  cml2cmos
Xbuf_q   qp qn clk_q_drive  nb_cml vdd vss  cml2cmos
Xbuf_qb  qn qp clk_qb_drive nb_cml vdd vss  cml2cmos
Xtree_i  clk_i_drive  clk_i  vdd vss  ctree_stage
Xtree_ib clk_ib_drive clk_ib vdd vss  ctree_stage
Xtree_q  clk_q_drive  clk_q  vdd vss  ctree_stage
Xtree_qb clk_qb_drive clk_qb vdd vss  ctree_stage

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
Xbuf_fb    qp qn fb_2g    nb_cml vdd vss  cml2cmos
Xbuf_dummy ip in dummy_2g nb_cml vdd vss  cml2cmos
Xtspc1     fb_2g  fb_1g   fb_1g_b   vdd vss  div_tspc
Xtspc2     fb_1g  fb_500m fb_500m_b vdd vss  div_tspc
Xdiv4      fb_500m rst_div fbi fbq  vdd vss  div4

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_up        up        vss  4f
Cw_upb       upb       vss  4f
Cw_dn        dn        vss  4f
Cw_dnb       dnb       vss  4f
Cw_iref_cp   iref_cp   vss  5f
Cw_nb_cml    nb_cml    vss  10f
Cw_vtune_p   vtune_p   vss  5f
Cw_vtune_i   vtune_i   vss  5f
Cw_vcm       vcm       vss  5f
Cw_d1        d1        vss  3f
Cw_d2        d2        vss  3f
Cw_ip        ip        vss  4f
Cw_in        in        vss  4f
Cw_qp        qp        vss  4f
Cw_qn        qn        vss  4f
Cw_fb_2g     fb_2g     vss  3f
Cw_dummy_2g  dummy_2g  vss  3f
Cw_fb_1g     fb_1g     vss  2f
Cw_fb_500m   fb_500m   vss  2f
Cw_fbi       fbi       vss  5f

.ends pll_top
