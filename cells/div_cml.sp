* ----------------------------------------------------------------------------
* div_cml.sp           CML master-slave divide-by-two, I and Q
* ----------------------------------------------------------------------------
* Each tank drain is coupled through a series MIM into a shunt MIM to vss,
* which divides the 0 to 2.5 V drain swing by about three, and a res_high_po
* sets the clock at 0.7 vdd. Two CML latches, clocked in opposite phase,
* form a loop with one inversion. Each latch is a sense pair and a cross-coupled
* pair on a clock pair over a tail mirrored from nb_cml, with res_high_po
* loads. The master drives ip/in and the slave qp/qn, so Q trails I by 90
* degrees of the 2 GHz output.

.subckt div_cml inp inn ip in qp qn nb_cml vdd vss

* ----------------------------------------------------------------------------
* Tank coupling, about 21 fF on each drain
* ----------------------------------------------------------------------------
XCsp  inp   clkp  sky130_fd_pr__cap_mim_m3_1 w=3.7  l=3.7   $ 30 fF series
XCsn  inn   clkn  sky130_fd_pr__cap_mim_m3_1 w=3.7  l=3.7   $ 30 fF series
XCgp  clkp  vss   sky130_fd_pr__cap_mim_m3_1 w=4.3  l=4.3   $ 40 fF shunt, 60 fF with the clock gates
XCgn  clkn  vss   sky130_fd_pr__cap_mim_m3_1 w=4.3  l=4.3   $ 40 fF shunt, 60 fF with the clock gates
XRbp  clkp  vclk  vss  sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 kohm, 80 MHz high-pass
XRbn  clkn  vclk  vss  sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 kohm, 80 MHz high-pass

* ----------------------------------------------------------------------------
* Clock bias, 0.7 vdd
* ----------------------------------------------------------------------------
XRtop  vdd   vclk  vss  sky130_fd_pr__res_high_po w=0.35 l=12   $ 45 uA divider
XRbot  vclk  vss   vss  sky130_fd_pr__res_high_po w=0.35 l=28.5
XCdec  vclk  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10         $ 0.2 pF decoupling

* ----------------------------------------------------------------------------
* Master latch, transparent while clkp is high
* ----------------------------------------------------------------------------
XRmp  vdd  ip   vss  sky130_fd_pr__res_high_po w=2.85 l=4.1     $ 600 ohm, 0.55 V swing
XRmn  vdd  in   vss  sky130_fd_pr__res_high_po w=2.85 l=4.1
XMm1  in            qn            master_sense  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ sense
XMm2  ip            qp            master_sense  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ sense
XMm3  ip            in            master_hold   vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ hold, wider than sense to start
XMm4  in            ip            master_hold   vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ hold, wider than sense to start
XMm5  master_sense  clkp          master_tail   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ clock, keeps the tail out of triode
XMm6  master_hold   clkn          master_tail   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ clock
XMm7  master_tail   nb_cml        vss           vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58            $ tail, 9 x nb_cml

* ----------------------------------------------------------------------------
* Slave latch, transparent while clkn is high
* ----------------------------------------------------------------------------
XRsp  vdd  qp   vss  sky130_fd_pr__res_high_po w=2.85 l=4.1     $ 600 ohm, 0.55 V swing
XRsn  vdd  qn   vss  sky130_fd_pr__res_high_po w=2.85 l=4.1
XMs1  qn            ip            slave_sense   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ sense
XMs2  qp            in            slave_sense   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ sense
XMs3  qp            qn            slave_hold    vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ hold, wider than sense to start
XMs4  qn            qp            slave_hold    vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ hold, wider than sense to start
XMs5  slave_sense   clkn          slave_tail    vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ clock
XMs6  slave_hold    clkp          slave_tail    vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ clock
XMs7  slave_tail    nb_cml        vss           vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58            $ tail, 9 x nb_cml

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Cw_in is drawn 0.2 fF above Cw_ip so that a simulation started exactly
* balanced leaves the metastable state. The skew it adds is about 0.1 degree.
Cw_ip             ip            vss  3f
Cw_in             in            vss  3.2f
Cw_qp             qp            vss  3f
Cw_qn             qn            vss  3f
Cw_clkp           clkp          vss  2f
Cw_clkn           clkn          vss  2f
Cw_vclk           vclk          vss  3f
Cw_master_sense   master_sense  vss  1f
Cw_master_hold    master_hold   vss  1f
Cw_master_tail    master_tail   vss  1f
Cw_slave_sense    slave_sense   vss  1f
Cw_slave_hold     slave_hold    vss  1f
Cw_slave_tail     slave_tail    vss  1f

.ends div_cml
