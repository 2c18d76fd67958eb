* ----------------------------------------------------------------------------
* cml2cmos.sp          CML to CMOS clock buffer
* ----------------------------------------------------------------------------
* An NMOS differential pair with res_high_po loads and a tail mirrored from
* nb_cml amplifies the CML clock. The drain that falls with inp is coupled
* through a MIM into an inverter held at its own switching threshold by a
* res_high_po feedback resistor, so the crossing does not depend on the CML
* common mode or the corner. Two more inverters restore the polarity and drive
* the output.
*
* The rising output edge follows the pull-up of the self-biased inverter,
* whose input is the slowest edge in the buffer. Its devices and the next
* pull-down are sized for matching, since their offsets set the quadrature
* error between the four clock phases.

.subckt cml2cmos inp inn out nb_cml vdd vss

* ----------------------------------------------------------------------------
* Differential pair
* ----------------------------------------------------------------------------
XRp   vdd     pair_p  vss  sky130_fd_pr__res_high_po w=0.69 l=5.5    $ 2.8 kohm, 0.55 V swing
XRn   vdd     pair_n  vss  sky130_fd_pr__res_high_po w=0.69 l=5.5
XM1   pair_n  inp     tail  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ long for offset
XM2   pair_p  inn     tail  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ long for offset
XM3   tail    nb_cml  vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 2 x nb_cml

* ----------------------------------------------------------------------------
* Self-biased inverter
* ----------------------------------------------------------------------------
XCc   pair_n  trip   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                        $ 76 fF coupling
XRf   trip    slice  vss  sky130_fd_pr__res_high_po w=0.35 l=53                 $ 50 kohm, holds the trip point
XM4   slice   trip   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ trip near vdd/2
XM5   slice   trip   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sets the rising edge

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
XM6   mid     slice  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ its fall sets the rising output edge
XM7   mid     slice  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ same ratio as the trip inverter
XM8   out     mid    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ output
XM9   out     mid    vdd  vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ equal edges into one tree stage

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_pair_p  pair_p  vss  1f
Cw_pair_n  pair_n  vss  1f
Cw_tail    tail    vss  0.5f
Cw_trip    trip    vss  0.5f
Cw_slice   slice   vss  1f
Cw_mid     mid     vss  0.5f

.ends cml2cmos
