cp_lpf loop filter preset and leakage testbench
* ----------------------------------------------------------------------------
* cp_lpf.sp            Filter presets, leakage and node capacitance
* ----------------------------------------------------------------------------
* Change the corner by the section name on the .lib line. The presets are fed
* by the bias cell's ladder, and both pumps hang idle on the tuning nodes.

.lib pfd_cp_corners.lib tt_27C_1v80
.include ../build/kit/sky130_fd_sc_hd.sp
.include ../cells/bias.sp
.include ../cells/lpf.sp
.include ../cells/cp_prop.sp
.include ../cells/cp_int.sp

.param edge=100p

* ----------------------------------------------------------------------------
* Supply, bias and idle pumps
* ----------------------------------------------------------------------------
Vdd       vdd 0 {supply}
Xbias     vdd iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd 0  bias
Rtank     itank 0 100
Cvg       vg_osc 0 1p

Xprop     lo hi lo hi lo lo lo lo lo hi iref_cp vtune_p vdd 0  cp_prop
Xint      lo hi lo hi lo lo lo lo hi iref_cp vtune_i vdd 0  cp_int
Vhi       hi 0 {supply}
Vlo       lo 0 0

* Stand-in for the proportional varactor load until the oscillator bench
* reports its value.
Cvar_p    vtune_p 0 0.1p

* ----------------------------------------------------------------------------
* Preset codes from kit buffers
* ----------------------------------------------------------------------------
* preset_p: vcm, then vp_lo from 0.5 us, vp_hi from 0.8 us, released at 1.1 us
* preset_i: v_mid, then v_lo from 1.2 us, v_hi from 1.7 us, released at 2.2 us
Vpp1_src  pp1_src 0 pwl(0 {supply} 0.5u {supply} {0.5u+edge} 0 0.8u 0 {0.8u+edge} {supply} 1.1u {supply} {1.1u+edge} 0)
Vpp0_src  pp0_src 0 pwl(0 0 0.5u 0 {0.5u+edge} {supply} 1.1u {supply} {1.1u+edge} 0)
Vpi1_src  pi1_src 0 pwl(0 {supply} 1.2u {supply} {1.2u+edge} 0 1.7u 0 {1.7u+edge} {supply} 2.2u {supply} {2.2u+edge} 0)
Vpi0_src  pi0_src 0 pwl(0 0 1.2u 0 {1.2u+edge} {supply} 2.2u {supply} {2.2u+edge} 0)
Xpi1_buf  pi1_src 0 0 vdd vdd preset_i1 sky130_fd_sc_hd__buf_1
Xpi0_buf  pi0_src 0 0 vdd vdd preset_i0 sky130_fd_sc_hd__buf_1
Xpp1_buf  pp1_src 0 0 vdd vdd preset_p1 sky130_fd_sc_hd__buf_1
Xpp0_buf  pp0_src 0 0 vdd vdd preset_p0 sky130_fd_sc_hd__buf_1

Xlpf      vtune_p vtune_i vcm preset_p0 preset_p1 preset_i0 preset_i1 v_lo v_mid v_hi vp_lo vp_hi vdd 0  lpf

* ----------------------------------------------------------------------------
* R_p check on a second filter with ideal ends, presets released
* ----------------------------------------------------------------------------
Xlpf_r    rp_top rp_i rp_cm lo lo lo lo rp_cm rp_cm rp_cm rp_cm rp_cm vdd 0  lpf
Vrp_top   rp_top 0 1.0
Vrp_cm    rp_cm 0 0.9
Crp_i     rp_i 0 1f

* ----------------------------------------------------------------------------
* Small-signal probes, zero at DC
* ----------------------------------------------------------------------------
Iac_p     0 vtune_p dc 0 ac 0
Iac_i     0 vtune_i dc 0 ac 0

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_iref   iref_cp   0 5f
Cw_vtp    vtune_p   0 5f
Cw_vti    vtune_i   0 5f
Cw_vcm    vcm       0 5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Preset settling and released drift
* ----------------------------------------------------------------------------
tran 20p 3.3u
meas tran p_lo find v(vtune_p) at=0.79u
meas tran p_hi find v(vtune_p) at=1.09u
meas tran i_lo find v(vtune_i) at=1.69u
meas tran i_hi find v(vtune_i) at=2.19u
meas tran lo_ref find v(v_lo) at=1.69u
meas tran hi_ref find v(v_hi) at=2.19u
meas tran vcm_ref find v(vcm) at=2.19u
let tol = 1m
let p_lo_band = p_lo + tol
let p_hi_band = p_hi - tol
let i_lo_band = i_lo + tol
let i_hi_band = i_hi - tol
meas tran t_p_lo when v(vtune_p)=$&p_lo_band fall=last from=0.5u to=0.79u
meas tran t_p_hi when v(vtune_p)=$&p_hi_band rise=last from=0.8u to=1.09u
meas tran t_i_lo when v(vtune_i)=$&i_lo_band fall=last from=1.2u to=1.69u
meas tran t_i_hi when v(vtune_i)=$&i_hi_band rise=last from=1.7u to=2.19u
let settle_p_lo_ns = (t_p_lo - 0.5u) * 1e9
let settle_p_hi_ns = (t_p_hi - 0.8u) * 1e9
let settle_i_lo_ns = (t_i_lo - 1.2u) * 1e9
let settle_i_hi_ns = (t_i_hi - 1.7u) * 1e9
let err_p_lo_mv = (p_lo - lo_ref) * 1e3
let err_p_hi_mv = (p_hi - hi_ref) * 1e3
let err_i_lo_mv = (i_lo - lo_ref) * 1e3
let err_i_hi_mv = (i_hi - hi_ref) * 1e3
echo "settle_p_lo_ns = $&settle_p_lo_ns"
echo "settle_p_hi_ns = $&settle_p_hi_ns"
echo "settle_i_lo_ns = $&settle_i_lo_ns"
echo "settle_i_hi_ns = $&settle_i_hi_ns"
echo "preset_error_p_lo_mv = $&err_p_lo_mv"
echo "preset_error_p_hi_mv = $&err_p_hi_mv"
echo "preset_error_i_lo_mv = $&err_i_lo_mv"
echo "preset_error_i_hi_mv = $&err_i_hi_mv"

meas tran vi_start find v(vtune_i) at=2.29u
meas tran vi_end find v(vtune_i) at=3.29u
meas tran vp_end find v(vtune_p) at=3.29u
let drift_i_mv_per_us = (vi_end - vi_start) * 1e3
let vp_offset_mv = (vp_end - vcm_ref) * 1e3
echo "released_drift_i_mv_per_us = $&drift_i_mv_per_us"
echo "released_vtune_p_minus_vcm_mv = $&vp_offset_mv"
meas tran i_rp avg i(Vrp_top) from=3u to=3.29u
let r_p_kohm = -0.1 / i_rp / 1e3
echo "r_p_kohm = $&r_p_kohm"

* ----------------------------------------------------------------------------
* Node capacitance, presets released
* ----------------------------------------------------------------------------
alter @Vpp1_src[pwl] = [ 0 0 1u 0 ]
alter @Vpp0_src[pwl] = [ 0 0 1u 0 ]
alter @Vpi1_src[pwl] = [ 0 0 1u 0 ]
alter @Vpi0_src[pwl] = [ 0 0 1u 0 ]
alter @Iac_p[acmag] = 1
ac lin 2 100meg 1g
let c_p_total_pf = imag(1 / v(vtune_p)) / (2 * pi * frequency) * 1e12
print c_p_total_pf
alter @Iac_p[acmag] = 0
alter @Iac_i[acmag] = 1
ac lin 2 100meg 1g
let c_i_total_pf = imag(1 / v(vtune_i)) / (2 * pi * frequency) * 1e12
print c_i_total_pf
.endc

.end
