cp_dc pump current and matching testbench
* ----------------------------------------------------------------------------
* cp_dc.sp             Pump currents per code and up/down matching
* ----------------------------------------------------------------------------
* Change the corner by the section name on the .lib line.

.lib pfd_cp_corners.lib tt_27C_1v80
.include ../build/kit/sky130_fd_sc_hd.sp
.include ../cells/cp_prop.sp
.include ../cells/cp_int.sp

* ----------------------------------------------------------------------------
* Supply and pump reference, a copy of the bias diode
* ----------------------------------------------------------------------------
Vdd       vdd 0 {supply}
Iref      vdd iref_cp 6.25u
Xref_diode iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Static switch and code inputs
* ----------------------------------------------------------------------------
Vup       up  0 0
Vupb      upb 0 {supply}
Vdn       dn  0 0
Vdnb      dnb 0 {supply}
Vkp0      kp0 0 0
Vkp1      kp1 0 0
Vkp2      kp2 0 0
Vkp3      kp3 0 0
Vkp4      kp4 0 0
Vkp5      kp5 0 {supply}
Vki0      ki0 0 0
Vki1      ki1 0 0
Vki2      ki2 0 0
Vki3      ki3 0 0
Vki4      ki4 0 {supply}

Xprop     up upb dn dnb kp0 kp1 kp2 kp3 kp4 kp5 iref_cp out_p vdd 0  cp_prop
Xint      up upb dn dnb ki0 ki1 ki2 ki3 ki4 iref_cp out_i vdd 0  cp_int
Vout_p    out_p 0 0.9
Vout_i    out_i 0 0.9

.control
set num_threads=1
let supply_v = @Vdd[dc]

* ----------------------------------------------------------------------------
* Up and down currents over the output range, Kp 32 and Ki 16
* ----------------------------------------------------------------------------
alter Vup dc = $&supply_v
alter Vupb dc = 0
dc Vout_p 0.5 1.3 0.05
let up_p = i(Vout_p)
dc Vout_i 0.3 1.5 0.05
let up_i = i(Vout_i)
alter Vup dc = 0
alter Vupb dc = $&supply_v
alter Vdn dc = $&supply_v
alter Vdnb dc = 0
dc Vout_p 0.5 1.3 0.05
let dn_p = -i(Vout_p)
dc Vout_i 0.3 1.5 0.05
let dn_i = -i(Vout_i)
alter Vdn dc = 0
alter Vdnb dc = $&supply_v

let mm_p = 200 * (dc1.up_p - dc3.dn_p) / (dc1.up_p + dc3.dn_p)
let mm_i = 200 * (dc2.up_i - dc4.dn_i) / (dc2.up_i + dc4.dn_i)
let worst_p = vecmax(abs(mm_p))
let worst_i = vecmax(abs(mm_i))
let up_p_mid = dc1.up_p[8] * 1e6
let dn_p_mid = dc3.dn_p[8] * 1e6
let up_i_mid = dc2.up_i[12] * 1e6
let dn_i_mid = dc4.dn_i[12] * 1e6
echo "prop_up_ua_at_0v9 = $&up_p_mid"
echo "prop_dn_ua_at_0v9 = $&dn_p_mid"
echo "int_up_ua_at_0v9 = $&up_i_mid"
echo "int_dn_ua_at_0v9 = $&dn_i_mid"
echo "prop_mismatch_pct_worst = $&worst_p"
echo "int_mismatch_pct_worst = $&worst_i"
print dc1.v(out_p) mm_p
print dc2.v(out_i) mm_i

* ----------------------------------------------------------------------------
* Up current per single code bit at the common-mode voltage
* ----------------------------------------------------------------------------
alter Vkp5 dc = 0
alter Vki4 dc = 0
alter Vup dc = $&supply_v
alter Vupb dc = 0
foreach bit 0 1 2 3 4 5
  alter Vkp$bit dc = $&supply_v
  op
  let unit = i(Vout_p) / 2^$bit * 1e6
  echo "prop_bit$bit unit_ua = $&unit"
  alter Vkp$bit dc = 0
end
foreach bit 0 1 2 3 4
  alter Vki$bit dc = $&supply_v
  op
  let unit = i(Vout_i) / 2^$bit * 1e6
  echo "int_bit$bit unit_ua = $&unit"
  alter Vki$bit dc = 0
end

* full codes, up and down
foreach bit 0 1 2 3 4 5
  alter Vkp$bit dc = $&supply_v
end
foreach bit 0 1 2 3 4
  alter Vki$bit dc = $&supply_v
end
op
let up63 = i(Vout_p) * 1e6
let up31 = i(Vout_i) * 1e6
echo "prop_kp63_up_ua = $&up63"
echo "int_ki31_up_ua = $&up31"
alter Vup dc = 0
alter Vupb dc = $&supply_v
alter Vdn dc = $&supply_v
alter Vdnb dc = 0
op
let dn63 = -i(Vout_p) * 1e6
let dn31 = -i(Vout_i) * 1e6
echo "prop_kp63_dn_ua = $&dn63"
echo "int_ki31_dn_ua = $&dn31"
.endc

.end
