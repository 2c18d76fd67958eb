* ----------------------------------------------------------------------------
* bank.sp              Floating Cp, mode switch and 4-bit band bank
* ----------------------------------------------------------------------------

* Cp is a MIM pair from d1 to cpm to d2. With mode low cpm floats, held at vdd
* through a resistor, so Cp carries the odd mode only. With mode high the
* nfet_g5v0d10v5 mode switch grounds cpm, which adds Cp to the drains' common
* mode; the centre-tap switch in the core does the rest of the fallback. Each band unit is a floating MIM pair
* with an nfet_g5v0d10v5 switch at its midpoint, on the drains and on the
* gates, split so that the gate gain holds across the bands. An off switch
* follows the tank and sees the whole differential swing, so every switch is
* thick oxide. A kit inverter and res_high_po bias each switch node at 0 V
* when on and at vdd when off, and every switch gate is fed through a resistor
* so that it follows the common mode.
*
* The bank is drawn (layout/bank.tcl) and its benches simulate the extracted
* netlist, which carries the wiring capacitance; this schematic holds no wire
* estimates, so that LVS can match it to the drawing.

.subckt bank d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss

* ----------------------------------------------------------------------------
* Floating Cp and mode switch
* ----------------------------------------------------------------------------
XCp1        d1      cpm     sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50     $ Cp, cut to hold the range against the larger varactors and Cv (was 9.50)
XCp2        d2      cpm     sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50
XMmode      cpm     smode   vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 ad=72.5 as=72.5 pd=500.6 ps=500.6   $ about 15 ohm, a small part of the reactance of Cp at 2 f0
XRsmode     smode   mode    vss  sky130_fd_pr__res_high_po w=0.35 l=49   $ lets the gate follow cpm
Xinvm      mode   vss vss vdd vdd nmode sky130_fd_sc_hd__inv_1
XRcpm       cpm     nmode   vss  sky130_fd_pr__res_high_po w=0.35 l=4.0   $ about 5 kohm, under the 7 kohm rule and far above cpm's reactance at 2 f0

* ----------------------------------------------------------------------------
* Band bit 0, 1 unit
* ----------------------------------------------------------------------------
Xinv0      band0  vss vss vdd vdd nb0 sky130_fd_sc_hd__inv_1
XCd01       d1      da0     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46   $ drain unit
XCd02       d2      db0     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XMd0        da0     sd0     db0     vss  sky130_fd_pr__nfet_g5v0d10v5 w=63.69 l=0.5 ad=18.47 as=18.47 pd=128 ps=128   $ Q near 30 at 4 GHz, off at 0.45 of the unit
XRsd0       sd0     band0   vss  sky130_fd_pr__res_high_po w=0.35 l=49   $ lets the gate follow the common mode
XRd0a       da0     nb0     vss  sky130_fd_pr__res_high_po w=0.35 l=49   $ 0 V on, vdd off
XRd0b       db0     nb0     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XCg01       g1      ga0     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10   $ gate unit
XCg02       g2      gb0     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XMg0        ga0     sg0     gb0     vss  sky130_fd_pr__nfet_g5v0d10v5 w=54.16 l=0.5 ad=15.71 as=15.71 pd=108.9 ps=108.9
XRsg0       sg0     band0   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg0a       ga0     nb0     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg0b       gb0     nb0     vss  sky130_fd_pr__res_high_po w=0.35 l=49

* ----------------------------------------------------------------------------
* Band bit 1, 2 units
* ----------------------------------------------------------------------------
Xinv1      band1  vss vss vdd vdd nb1 sky130_fd_sc_hd__inv_1
XCd11_0     d1      da1     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd12_0     d2      db1     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd11_1     d1      da1     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd12_1     d2      db1     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XMd1        da1     sd1     db1     vss  sky130_fd_pr__nfet_g5v0d10v5 w=127.38 l=0.5 ad=36.94 as=36.94 pd=255.3 ps=255.3
XRsd1       sd1     band1   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd1a       da1     nb1     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd1b       db1     nb1     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XCg11_0     g1      ga1     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg12_0     g2      gb1     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg11_1     g1      ga1     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg12_1     g2      gb1     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XMg1        ga1     sg1     gb1     vss  sky130_fd_pr__nfet_g5v0d10v5 w=108.32 l=0.5 ad=31.41 as=31.41 pd=217.2 ps=217.2
XRsg1       sg1     band1   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg1a       ga1     nb1     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg1b       gb1     nb1     vss  sky130_fd_pr__res_high_po w=0.35 l=49

* ----------------------------------------------------------------------------
* Band bit 2, 4 units
* ----------------------------------------------------------------------------
Xinv2      band2  vss vss vdd vdd nb2 sky130_fd_sc_hd__inv_1
XCd21_0     d1      da2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd22_0     d2      db2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd21_1     d1      da2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd22_1     d2      db2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd21_2     d1      da2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd22_2     d2      db2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd21_3     d1      da2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd22_3     d2      db2     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XMd2        da2     sd2     db2     vss  sky130_fd_pr__nfet_g5v0d10v5 w=254.76 l=0.5 ad=73.88 as=73.88 pd=510.1 ps=510.1
XRsd2       sd2     band2   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd2a       da2     nb2     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd2b       db2     nb2     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XCg21_0     g1      ga2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg22_0     g2      gb2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg21_1     g1      ga2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg22_1     g2      gb2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg21_2     g1      ga2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg22_2     g2      gb2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg21_3     g1      ga2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg22_3     g2      gb2     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XMg2        ga2     sg2     gb2     vss  sky130_fd_pr__nfet_g5v0d10v5 w=216.64 l=0.5 ad=62.83 as=62.83 pd=433.9 ps=433.9
XRsg2       sg2     band2   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg2a       ga2     nb2     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg2b       gb2     nb2     vss  sky130_fd_pr__res_high_po w=0.35 l=49

* ----------------------------------------------------------------------------
* Band bit 3, 8 units
* ----------------------------------------------------------------------------
Xinv3      band3  vss vss vdd vdd nb3 sky130_fd_sc_hd__inv_1
XCd31_0     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_0     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_1     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_1     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_2     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_2     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_3     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_3     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_4     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_4     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_5     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_5     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_6     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_6     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd31_7     d1      da3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XCd32_7     d2      db3     sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
XMd3        da3     sd3     db3     vss  sky130_fd_pr__nfet_g5v0d10v5 w=509.52 l=0.5 ad=147.8 as=147.8 pd=1020 ps=1020
XRsd3       sd3     band3   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd3a       da3     nb3     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRd3b       db3     nb3     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XCg31_0     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_0     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_1     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_1     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_2     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_2     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_3     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_3     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_4     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_4     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_5     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_5     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_6     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_6     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg31_7     g1      ga3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XCg32_7     g2      gb3     sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
XMg3        ga3     sg3     gb3     vss  sky130_fd_pr__nfet_g5v0d10v5 w=433.28 l=0.5 ad=125.7 as=125.7 pd=867.1 ps=867.1
XRsg3       sg3     band3   vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg3a       ga3     nb3     vss  sky130_fd_pr__res_high_po w=0.35 l=49
XRg3b       gb3     nb3     vss  sky130_fd_pr__res_high_po w=0.35 l=49

.ends bank
