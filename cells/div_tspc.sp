* ----------------------------------------------------------------------------
* div_tspc.sp          True single-phase clock divide-by-two
* ----------------------------------------------------------------------------
* A nine-transistor TSPC flip-flop samples on the rising edge of clk. Its
* three stages invert once, so the last stage feeds the first directly and
* the flop toggles. The pull-downs are nfet_01v8_lvt for speed at the slow
* corner. Two inverters buffer the dynamic output node into qb and q.

.subckt div_tspc clk q qb vdd vss

* ----------------------------------------------------------------------------
* Input latch, transparent while clk is low
* ----------------------------------------------------------------------------
XM1   head   hold   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ data from hold
XM2   sense  clk    head  vdd  sky130_fd_pr__pfet_01v8      w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58        $ clock, series pair three times the pull-down
XM3   sense  hold   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58        $ lvt pull-down

* ----------------------------------------------------------------------------
* Precharge stage
* ----------------------------------------------------------------------------
XM4   pre    clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ precharge
XM5   pre    sense  foot  vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lvt evaluate
XM6   foot   clk    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lvt clock foot

* ----------------------------------------------------------------------------
* Output stage, evaluates while clk is high
* ----------------------------------------------------------------------------
XM7   hold   pre    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ output pull-up
XM8   hold   clk    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lvt clock
XM9   tail   pre    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ lvt evaluate

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
XM10  qb     hold   vss   vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86       $ keeps the dynamic node light
XM11  qb     hold   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XM12  q      qb     vss   vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ drives the next clock
XM13  q      qb     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_head   head   vss  0.3f
Cw_sense  sense  vss  0.5f
Cw_pre    pre    vss  0.5f
Cw_foot   foot   vss  0.3f
Cw_tail   tail   vss  0.3f
Cw_hold   hold   vss  1f

.ends div_tspc
