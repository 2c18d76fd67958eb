* ----------------------------------------------------------------------------
* ctree_stage.sp       First clock-tree stage of the PHY
* ----------------------------------------------------------------------------
* Two kit inverters (inv_4 into inv_4) drive 150 um of minimum-width met2,
* drawn as a three-section RC ladder. The inv_4 pair is used in place of the
* kit clock cells because their 0.42 um pull-downs mismatch badly. Under the
* kit's mismatch models a clkbuf_4 spreads the rising edge about six times as
* much, which would take most of the quadrature budget.
*
* The wire values come from the met2 layer of the kit's nominal technology
* LEF (sky130_fd_sc_hd__nom.tlef). A sheet resistance of 0.125 ohm/sq on a
* 0.14 um wire is 0.893 ohm/um, and 16.94 aF/um2 of area with 37.76 aF/um on
* each edge is 77.9 aF/um, so the wire is 134 ohm and 11.7 fF in all.

.subckt ctree_stage in out vdd vss

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
Xfirst   in    vss  vss  vdd  vdd  mid    sky130_fd_sc_hd__inv_4
Xsecond  mid   vss  vss  vdd  vdd  drive  sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Met2 wire estimate, 150 um
* ----------------------------------------------------------------------------
Rw_1      drive  wire1  44.6
Rw_2      wire1  wire2  44.6
Rw_3      wire2  out    44.6
Cw_drive  drive  vss    1.95f
Cw_wire1  wire1  vss    3.9f
Cw_wire2  wire2  vss    3.9f
Cw_out    out    vss    1.95f

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_mid    mid    vss    0.5f

.ends ctree_stage
