* ----------------------------------------------------------------------------
* div4.sp              Static Johnson divide-by-four to 125 MHz
* ----------------------------------------------------------------------------
* Two kit flip-flops with asynchronous reset form a two-bit Johnson counter.
* The first samples the inverted output of the second, which samples the
* first, so the state steps through 00, 10, 11, 01 and changes one bit at a
* time. fbq trails fbi by one clk period, 90 degrees at 125 MHz. A kit
* inverter turns the active-high rst into the flops' reset.

.subckt div4 clk rst fbi fbq vdd vss

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
Xrst  rst  vss  vss  vdd  vdd  reset_b  sky130_fd_sc_hd__inv_1                $ drives two reset pins

* ----------------------------------------------------------------------------
* Johnson counter
* ----------------------------------------------------------------------------
Xff1  clk  fbq_b  reset_b  vss  vss  vdd  vdd  fbi  fbi_b  sky130_fd_sc_hd__dfrbp_1  $ D from ff2 Q_N, the one inversion
Xff2  clk  fbi    reset_b  vss  vss  vdd  vdd  fbq  fbq_b  sky130_fd_sc_hd__dfrbp_1  $ D from ff1 Q

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_reset_b  reset_b  vss  1.5f
Cw_fbq_b    fbq_b    vss  1f
Cw_fbi_b    fbi_b    vss  0.5f

.ends div4
