pfd_cp detector and pump testbench
* ----------------------------------------------------------------------------
* pfd_cp.sp            Detector and pump testbench
* ----------------------------------------------------------------------------
* Change the corner by the section name on the .lib line.

.lib pfd_cp_corners.lib tt_27C_1v80
.include ../build/kit/sky130_fd_sc_hd.sp
.include ../cells/pfd.sp
.include ../cells/cp_prop.sp
.include ../cells/cp_int.sp

.param phase=0 hold=0.9
.param period=8n ref_delay=1n edge=60p

* ----------------------------------------------------------------------------
* Supplies, one per block
* ----------------------------------------------------------------------------
Vaux      vdd_aux  0  {supply}
Vpfd      vdd_pfd  0  {supply}
Vprop     vdd_prop 0  {supply}
Vint      vdd_int  0  {supply}

* ----------------------------------------------------------------------------
* Pump reference, a copy of the bias diode
* ----------------------------------------------------------------------------
Iref      vdd_aux iref_cp 6.25u
Xref_diode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_iref   iref_cp 0 5f

* ----------------------------------------------------------------------------
* Reference and feedback through kit buffers
* ----------------------------------------------------------------------------
Vref      ref_src 0 pulse(0 {supply} {ref_delay} {edge} {edge} {period/2-edge} {period})
Vfb       fb_src  0 pulse(0 {supply} {ref_delay+phase} {edge} {edge} {period/2-edge} {period})
Xref_buf  ref_src 0 0 vdd_aux vdd_aux ref sky130_fd_sc_hd__buf_2
Xfb_buf   fb_src  0 0 vdd_aux vdd_aux fb  sky130_fd_sc_hd__buf_2
Xlate_ld  late  0 0 vdd_aux vdd_aux late_ld  sky130_fd_sc_hd__inv_1
Xearly_ld early 0 0 vdd_aux vdd_aux early_ld sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Detector and pumps, codes Kp 32 and Ki 16
* ----------------------------------------------------------------------------
Xpfd      ref fb up upb dn dnb late early vdd_pfd 0  pfd
Xprop     up upb dn dnb lo lo lo lo lo hi iref_cp vtune_p vdd_prop 0  cp_prop
Xint      up upb dn dnb lo lo lo lo hi iref_cp vtune_i vdd_int 0  cp_int
Vcode_hi  hi 0 {supply}
Vcode_lo  lo 0 0

* The outputs are held at the lock voltage, so the source currents are the
* pump output currents.
Vhold_p   vtune_p 0 {hold}
Vhold_i   vtune_i 0 {hold}

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_ref    ref   0 3f
Cw_fb     fb    0 5f
Cw_up     up    0 4f
Cw_upb    upb   0 4f
Cw_dn     dn    0 4f
Cw_dnb    dnb   0 4f
Cw_late   late  0 2f
Cw_early  early 0 2f

.save v(up) v(dn) v(upb) v(dnb) v(xpfd.reset_n) v(late) v(early) v(vdd_pfd)
+ i(Vpfd) i(Vprop) i(Vint) i(Vhold_p) i(Vhold_i)

.control
set num_threads=1
let tq1 = 16.5n
let tq2 = 24.5n
let kvp = 300e6
let kvi = 130e6
let rp = 10.7e3
let cp = 0.58e-12
let ci = 4e-12
let supply_v = @Vpfd[dc]

* ----------------------------------------------------------------------------
* Charge per cycle against phase error
* ----------------------------------------------------------------------------
compose phases start=-40p stop=40p step=10p
let qp_list = vector(9)
let qi_list = vector(9)
let k = 0
while k < 9
  let ph = phases[k]
  alterparam phase=$&ph
  reset
  tran 2p 26n
  meas tran qp integ i(Vhold_p) from=$&tq1 to=$&tq2
  meas tran qi integ i(Vhold_i) from=$&tq1 to=$&tq2
  let qp_list[k] = qp
  let qi_list[k] = qi
  echo "charge phase=$&ph qp=$&qp qi=$&qi"
  let k = k + 1
end

let monotonic = 1
let k = 1
while k < 9
  if qp_list[k] <= qp_list[k-1]
    let monotonic = 0
  end
  if qi_list[k] <= qi_list[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let slope_p = (qp_list[6] - qp_list[2]) / 40p
let slope_i = (qi_list[6] - qi_list[2]) / 40p
let lock_phase = -qi_list[4] / slope_i
let offset_prop = qp_list[4]
let offset_int = qi_list[4]
echo "charge_monotonic = $&monotonic"
echo "gain_prop_a = $&slope_p"
echo "gain_int_a = $&slope_i"
echo "offset_prop_c = $&offset_prop"
echo "offset_int_c = $&offset_int"
echo "lock_phase_ps = $&lock_phase"

* ----------------------------------------------------------------------------
* Lock: pulse widths, power and reference spur
* ----------------------------------------------------------------------------
alterparam phase=$&lock_phase
reset
tran 2p 26n
meas tran up_width trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
meas tran dn_width trig v(dn) val=0.9 rise=3 targ v(dn) val=0.9 fall=3
meas tran reset_width trig v(xpfd.reset_n) val=0.9 fall=3 targ v(xpfd.reset_n) val=0.9 rise=3
meas tran i_pfd avg i(Vpfd) from=$&tq1 to=$&tq2
meas tran i_prop avg i(Vprop) from=$&tq1 to=$&tq2
meas tran i_int avg i(Vint) from=$&tq1 to=$&tq2
let power_pfd_uw = -i_pfd * supply_v * 1e6
let power_prop_uw = -i_prop * supply_v * 1e6
let power_int_uw = -i_int * supply_v * 1e6
echo "power_pfd_uw = $&power_pfd_uw"
echo "power_prop_uw = $&power_prop_uw"
echo "power_int_uw = $&power_int_uw"

* first harmonic of each pump current over one reference cycle
let w = 2 * pi / 8n
let ip_c = i(Vhold_p) * cos(w * time)
let ip_s = i(Vhold_p) * sin(w * time)
let ii_c = i(Vhold_i) * cos(w * time)
let ii_s = i(Vhold_i) * sin(w * time)
meas tran ipc integ ip_c from=$&tq1 to=$&tq2
meas tran ips integ ip_s from=$&tq1 to=$&tq2
meas tran iic integ ii_c from=$&tq1 to=$&tq2
meas tran iis integ ii_s from=$&tq1 to=$&tq2
let i1_prop = 2 / 8n * sqrt(ipc^2 + ips^2)
let i1_int = 2 / 8n * sqrt(iic^2 + iis^2)

* vtune ripple at the reference, FM sideband of the oscillator
let zp = rp / sqrt(1 + (w * rp * cp)^2)
let zi = 1 / (w * ci)
let beta = (kvp * zp * i1_prop + kvi * zi * i1_int) / 125e6
let spur_dbc = 20 * log10(beta / 2)
echo "i1_prop_a = $&i1_prop"
echo "i1_int_a = $&i1_int"
echo "ref_spur_dbc = $&spur_dbc"

* ----------------------------------------------------------------------------
* Lock window, feedback walking 10 ps a cycle from -200 ps to 300 ps
* ----------------------------------------------------------------------------
alterparam phase=0
reset
alter @Vfb[pulse] = [ 0 $&supply_v 0.8n 60p 60p 3.94n 8.01n ]
tran 2p 420n
let late_edge = 0
let early_edge = 0
let n = 0
while n < 51
  let ts = 8n * n + 7.5n
  let ph = -200p + 10p * n
  meas tran lv find v(late) at=$&ts
  meas tran ev find v(early) at=$&ts
  if lv > supply_v / 2
    if late_edge = 0
      let late_edge = ph
    end
  end
  if ev > supply_v / 2
    let early_edge = ph
  end
  let n = n + 1
end
echo "late_threshold_ps = $&late_edge"
echo "early_threshold_ps = $&early_edge"
.endc

.end
