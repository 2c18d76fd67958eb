* ----------------------------------------------------------------------------
* bank.sp              Floating Cp, mode switch and 4-bit band bank
* ----------------------------------------------------------------------------

* Cp is a MIM pair from d1 to cpm to d2. With mode low cpm floats, so Cp
* carries only the odd mode and the drains keep their even-mode resonance at
* twice the oscillation frequency; with mode high the switch grounds cpm. Each
* band bit switches MIM units to vss on both drains and both gates, sized in
* the ratio of Cp to Cs so that the whole tank scales. The gate units sit
* behind a shunt MIM, so an off switch sees under 1 V of the gate swing.

.subckt bank d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss


* ----------------------------------------------------------------------------
* Floating Cp and mode switch
* ----------------------------------------------------------------------------

XCp1     d1     cpm    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ Cp
XCp2     d2     cpm    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ Cp
XMmode   cpm mode vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6   $ grounds cpm well below 1/(2 w Cp)
XRcpm    cpm    vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5   $ holds cpm at vdd/2 while floating

* ----------------------------------------------------------------------------
* Switch bias, vdd/2
* ----------------------------------------------------------------------------

XRm1     vdd    vmid   vss sky130_fd_pr__res_high_po w=0.35 l=95.2
XRm2     vmid   vss    vss sky130_fd_pr__res_high_po w=0.35 l=95.2
XCmid    vmid   vss    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99   $ decoupling

* ----------------------------------------------------------------------------
* Band bit 0, 1 unit
* ----------------------------------------------------------------------------

XCd01    d1     bd01   sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMd01    bd01 band0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRd01    bd01   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg01    g1     bg01   sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
XCh01    bg01   vss    sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XMg01    bg01 band0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRg01    bg01   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCd02    d2     bd02   sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMd02    bd02 band0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRd02    bd02   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg02    g2     bg02   sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
XCh02    bg02   vss    sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XMg02    bg02 band0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRg02    bg02   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* ----------------------------------------------------------------------------
* Band bit 1, 2 units
* ----------------------------------------------------------------------------

XCd11    d1     bd11   sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XMd11    bd11 band1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRd11    bd11   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg11    g1     bg11   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCh11    bg11   vss    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XMg11    bg11 band1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRg11    bg11   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCd12    d2     bd12   sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XMd12    bd12 band1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRd12    bd12   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg12    g2     bg12   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCh12    bg12   vss    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XMg12    bg12 band1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRg12    bg12   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* ----------------------------------------------------------------------------
* Band bit 2, 4 units
* ----------------------------------------------------------------------------

XCd21    d1     bd21   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XMd21    bd21 band2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6
XRd21    bd21   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg21    g1     bg21   sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XCh21    bg21   vss    sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMg21    bg21 band2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRg21    bg21   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCd22    d2     bd22   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XMd22    bd22 band2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6
XRd22    bd22   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg22    g2     bg22   sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XCh22    bg22   vss    sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMg22    bg22 band2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRg22    bg22   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* ----------------------------------------------------------------------------
* Band bit 3, 8 units
* ----------------------------------------------------------------------------

XCd31    d1     bd31   sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XMd31    bd31 band3 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 ad=32.48 as=32.48 pd=224.6 ps=224.6
XRd31    bd31   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg31    g1     bg31   sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCh31    bg31   vss    sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51
XMg31    bg31 band3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRg31    bg31   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCd32    d2     bd32   sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XMd32    bd32 band3 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 ad=32.48 as=32.48 pd=224.6 ps=224.6
XRd32    bd32   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5
XCg32    g2     bg32   sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
XCh32    bg32   vss    sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51
XMg32    bg32 band3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRg32    bg32   vmid   vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

Cw_cpm      cpm      vss  2f
Cw_vmid     vmid     vss  2f
Cw_bd01     bd01     vss  2f
Cw_bg01     bg01     vss  2f
Cw_bd02     bd02     vss  2f
Cw_bg02     bg02     vss  2f
Cw_bd11     bd11     vss  2f
Cw_bg11     bg11     vss  2f
Cw_bd12     bd12     vss  2f
Cw_bg12     bg12     vss  2f
Cw_bd21     bd21     vss  2f
Cw_bg21     bg21     vss  2f
Cw_bd22     bd22     vss  2f
Cw_bg22     bg22     vss  2f
Cw_bd31     bd31     vss  2f
Cw_bg31     bg31     vss  2f
Cw_bd32     bd32     vss  2f
Cw_bg32     bg32     vss  2f

.ends bank
