* ----------------------------------------------------------------------------
* div4.sp              Static Johnson divide-by-four to 125 MHz
* ----------------------------------------------------------------------------
* Two kit flip-flops with asynchronous reset form a two-bit Johnson counter.
* The first samples the inverted output of the second, which samples the
* first, so the state steps through 00, 10, 11, 01 and changes one bit at a
* time. fbq trails fbi by one clk period, 90 degrees at 125 MHz. A kit
* inverter turns the active-high rst into the flops' reset. A kit clock
* buffer drives each output, so that fbi reaches the detector with the same
* edge as ref, which arrives through the same buffer; the flop's own output
* rose in about 220 ps and moved the detector's balance by about 22 ps.

.subckt div4 clk rst fbi fbq vdd vss

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
Xrst  rst  vss  vss  vdd  vdd  reset_b  sky130_fd_sc_hd__inv_1                $ drives two reset pins

* ----------------------------------------------------------------------------
* Johnson counter
* ----------------------------------------------------------------------------
Xff1  clk  fbq_b   reset_b  vss  vss  vdd  vdd  fbi_ff  fbi_b  sky130_fd_sc_hd__dfrbp_1  $ D from ff2 Q_N, the one inversion
Xff2  clk  fbi_ff  reset_b  vss  vss  vdd  vdd  fbq_ff  fbq_b  sky130_fd_sc_hd__dfrbp_1  $ D from ff1 Q

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
Xbuf_fbi  fbi_ff  vss  vss  vdd  vdd  fbi  sky130_fd_sc_hd__clkbuf_2   $ the ref buffer's type: equal edges at the detector
Xbuf_fbq  fbq_ff  vss  vss  vdd  vdd  fbq  sky130_fd_sc_hd__clkbuf_2   $ same delay as fbi, keeps the 90 degrees

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_reset_b  reset_b  vss  1.5f
Cw_fbq_b    fbq_b    vss  1f
Cw_fbi_b    fbi_b    vss  0.5f
Cw_fbi_ff   fbi_ff   vss  1f
Cw_fbq_ff   fbq_ff   vss  0.5f

.ends div4
