* ----------------------------------------------------------------------------
* bank.sp              Floating Cp, mode switch and 4-bit band bank
* ----------------------------------------------------------------------------

* Cp is a MIM pair from d1 to cpm to d2. With mode low cpm floats, so Cp
* carries only the odd mode and the drains keep their even-mode resonance
* near twice the oscillation frequency. With mode high the switch grounds
* cpm. Each band unit is a floating MIM pair with a series nfet_01v8 at its
* midpoint, on the drains and on the gates, so the bank adds to the odd mode
* only. The gate steps are slightly larger than the drain steps, which keeps
* the gate gain within 1.05 to 1.25 over the bands. Neither tank swings more
* than 1.7 V peak to peak, so thin-oxide switches stand the off state. A kit
* inverter and a res_high_po divider per bit bias the switch nodes at 0.35 V
* when on and 0.9 V when off.

.subckt bank d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss

* ----------------------------------------------------------------------------
* Floating Cp and mode switch
* ----------------------------------------------------------------------------
XCp1      d1     cpm    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ Cp
XCp2      d2     cpm    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMmode    cpm    mode   vss    vss  sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6   $ a few ohm against 1/(2 w Cp)
XRcpm     cpm    vmid   vss  sky130_fd_pr__res_high_po w=0.35 l=49.3   $ holds cpm while floating
XRm1      vdd    vmid   vss  sky130_fd_pr__res_high_po w=0.35 l=99.5   $ vdd/2
XRm2      vmid   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=99.5

* ----------------------------------------------------------------------------
* Band bit 0, 1 unit
* ----------------------------------------------------------------------------
Xinv0     band0 vss vss vdd vdd nb0 sky130_fd_sc_hd__inv_1
XRx0a     nb0    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=179.9   $ 0.35 V on, 0.9 V off
XRx0b     vdd    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=285.5
XRx0c     x0     vss    vss  sky130_fd_pr__res_high_po w=0.35 l=110.6
XCd01     d1     da0    sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XCd02     d2     db0    sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XMd0      da0    band0  db0    vss  sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XRd0a     da0    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRd0b     db0    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XCg01     g1     ga0    sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XCg02     g2     gb0    sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMg0      ga0    band0  gb0    vss  sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XRg0a     ga0    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRg0b     gb0    x0     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3

* ----------------------------------------------------------------------------
* Band bit 1, 2 units
* ----------------------------------------------------------------------------
Xinv1     band1 vss vss vdd vdd nb1 sky130_fd_sc_hd__inv_1
XRx1a     nb1    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=179.9   $ 0.35 V on, 0.9 V off
XRx1b     vdd    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=285.5
XRx1c     x1     vss    vss  sky130_fd_pr__res_high_po w=0.35 l=110.6
XCd11     d1     da1    sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XCd12     d2     db1    sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XMd1      da1    band1  db1    vss  sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 ad=3.828 as=3.828 pd=26.98 ps=26.98
XRd1a     da1    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRd1b     db1    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XCg11     g1     ga1    sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XCg12     g2     gb1    sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMg1      ga1    band1  gb1    vss  sky130_fd_pr__nfet_01v8 w=15.6 l=0.15 ad=4.524 as=4.524 pd=31.78 ps=31.78
XRg1a     ga1    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRg1b     gb1    x1     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3

* ----------------------------------------------------------------------------
* Band bit 2, 4 units
* ----------------------------------------------------------------------------
Xinv2     band2 vss vss vdd vdd nb2 sky130_fd_sc_hd__inv_1
XRx2a     nb2    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=179.9   $ 0.35 V on, 0.9 V off
XRx2b     vdd    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=285.5
XRx2c     x2     vss    vss  sky130_fd_pr__res_high_po w=0.35 l=110.6
XCd21     d1     da2    sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
XCd22     d2     db2    sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
XMd2      da2    band2  db2    vss  sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 ad=7.656 as=7.656 pd=53.38 ps=53.38
XRd2a     da2    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRd2b     db2    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XCg21     g1     ga2    sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06
XCg22     g2     gb2    sky130_fd_pr__cap_mim_m3_1 w=7.06 l=7.06
XMg2      ga2    band2  gb2    vss  sky130_fd_pr__nfet_01v8 w=31.2 l=0.15 ad=9.048 as=9.048 pd=62.98 ps=62.98
XRg2a     ga2    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRg2b     gb2    x2     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3

* ----------------------------------------------------------------------------
* Band bit 3, 8 units
* ----------------------------------------------------------------------------
Xinv3     band3 vss vss vdd vdd nb3 sky130_fd_sc_hd__inv_1
XRx3a     nb3    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=179.9   $ 0.35 V on, 0.9 V off
XRx3b     vdd    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=285.5
XRx3c     x3     vss    vss  sky130_fd_pr__res_high_po w=0.35 l=110.6
XCd31     d1     da3    sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23
XCd32     d2     db3    sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23
XMd3      da3    band3  db3    vss  sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 ad=15.31 as=15.31 pd=106.2 ps=106.2
XRd3a     da3    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRd3b     db3    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XCg31     g1     ga3    sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05
XCg32     g2     gb3    sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05
XMg3      ga3    band3  gb3    vss  sky130_fd_pr__nfet_01v8 w=62.4 l=0.15 ad=18.1 as=18.1 pd=125.4 ps=125.4
XRg3a     ga3    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3
XRg3b     gb3    x3     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_cpm      cpm      vss  2f
Cw_vmid     vmid     vss  2f
Cw_x0       x0       vss  2f
Cw_nb0      nb0      vss  2f
Cw_da0      da0      vss  2f
Cw_db0      db0      vss  2f
Cw_ga0      ga0      vss  2f
Cw_gb0      gb0      vss  2f
Cw_x1       x1       vss  2f
Cw_nb1      nb1      vss  2f
Cw_da1      da1      vss  2f
Cw_db1      db1      vss  2f
Cw_ga1      ga1      vss  2f
Cw_gb1      gb1      vss  2f
Cw_x2       x2       vss  2f
Cw_nb2      nb2      vss  2f
Cw_da2      da2      vss  2f
Cw_db2      db2      vss  2f
Cw_ga2      ga2      vss  2f
Cw_gb2      gb2      vss  2f
Cw_x3       x3       vss  2f
Cw_nb3      nb3      vss  2f
Cw_da3      da3      vss  2f
Cw_db3      db3      vss  2f
Cw_ga3      ga3      vss  2f
Cw_gb3      gb3      vss  2f
.ends bank
