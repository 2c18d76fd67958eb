* A top level with one of the six divider buffers missing; the oscillator
* decks must refuse it rather than run with less load than the product has.
.subckt top_five d1 d2 vdd vss
Xdiv     d1 d2 ip in qp qn nb_cml vdd vss  div_cml
Xbuf_i   ip in clk_i_drive  nb_cml vdd vss  cml2cmos
Xbuf_ib  in ip clk_ib_drive nb_cml vdd vss  cml2cmos
Xbuf_q   qp qn clk_q_drive  nb_cml vdd vss  cml2cmos
Xbuf_qb  qn qp clk_qb_drive nb_cml vdd vss  cml2cmos
Xbuf_fb  qp qn fb_2g        nb_cml vdd vss  cml2cmos
Cw_ip    ip    vss  4f
.ends top_five
