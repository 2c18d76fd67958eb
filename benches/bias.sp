bias characterisation: operating point, start-up, tank compliance and vcm ripple
* ----------------------------------------------------------------------------
* bias.sp              Characterisation deck of the bias generator
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* For ss_105C_1v71 and ff_n40C_1v89 these three lines give way to that
* corner's signoff header, temperature and supply.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.80

.include ../build/kit/sky130_fd_sc_hd.sp
.include ../cells/bias.sp

* ----------------------------------------------------------------------------
* Bias under test, loaded as in the loop
* ----------------------------------------------------------------------------
vdd        vdd      0        {vsup}
vstim      stim     0        pulse(0 {vsup} 20n 100p 100p 10u 20u)
xdrive1    stim     0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_1
xdrive2    en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_1
xbias      en iref_cp nb_cml vg_osc itank vcm v_lo v_mid v_hi vp_lo vp_hi vdd 0 bias

* Lp centre tap
vtank      itank    tank     0
rtank      tank     0        100
ctank      tank     0        2p

* pump mirrors at Kp 63 and Ki 31, and CML tails
vpump      pump     0        0.9
vtails     tails    0        0.9
xpump_p    pump   iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2   ad=1.45 as=1.45 pd=10.58 ps=10.58 m=63
xpump_i    pump   iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58  m=31
xtails     tails  nb_cml  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=40

* R_p current into vcm, one 1 ns pulse of 400 uA each reference cycle
ipump      0        vcm      pulse(0 400u 1.5u 50p 50p 0.95n 8n)

* loop filter resistor copy
vrp        rp       0        1
xrp        rp       0 0      sky130_fd_pr__res_high_po w=0.35 l=9.8

* ----------------------------------------------------------------------------
* Second bias, tank output held by a source
* ----------------------------------------------------------------------------
vdd2       vdd2     0        {vsup}
xcomply    vdd2 iref_cp2 nb_cml2 vg_osc2 tap vcm2 v_lo2 v_mid2 v_hi2 vp_lo2 vp_hi2 vdd2 0 bias
vtap       tap      0        0.9

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start-up from en, then vcm ripple
* ----------------------------------------------------------------------------
tran 0.1n 3u 0 0.1n
meas tran vsupply find v(vdd) at=1u
meas tran t_en when v(en)=0.9 rise=1
meas tran final_cml find i(vtails) at=1.45u
meas tran final_osc find v(vg_osc) at=1.45u
meas tran final_tank find i(vtank) at=1.45u
meas tran final_cp find i(vpump) at=1.45u
let error_cml = abs(i(vtails)/final_cml-1)
let error_osc = abs(v(vg_osc)/final_osc-1)
let error_tank = abs(i(vtank)/final_tank-1)
let error_cp = abs(i(vpump)/final_cp-1)
meas tran t_cml when error_cml=0.01 fall=last to=1.45u
meas tran t_osc when error_osc=0.01 fall=last to=1.45u
meas tran t_tank when error_tank=0.01 fall=last to=1.45u
meas tran t_cp when error_cp=0.01 fall=last to=1.45u
let start_cml_ns = (t_cml-t_en)*1e9
let start_osc_ns = (t_osc-t_en)*1e9
let start_tank_ns = (t_tank-t_en)*1e9
let start_cp_ns = (t_cp-t_en)*1e9
print start_cml_ns start_osc_ns start_tank_ns start_cp_ns

meas tran vcm_quiet find v(vcm) at=1.45u
meas tran vcm_max max v(vcm) from=2.8u to=3u
meas tran vcm_min min v(vcm) from=2.8u to=3u
meas tran vcm_mean avg v(vcm) from=2.8u to=2.992u
let vcm_ripple_mv = (vcm_max-vcm_min)*1000
let vcm_shift_mv = (vcm_mean-vcm_quiet)*1000
print vcm_ripple_mv vcm_shift_mv

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
alter @vstim[pulse] = [ $&vsupply $&vsupply 0 100p 100p 10u 20u ]
op
let iu_ua = @m.xbias.xcp_n.msky130_fd_pr__nfet_01v8[id]*1e6/4
let icml_ua = @m.xbias.xcml_n.msky130_fd_pr__nfet_01v8[id]*1e6
let rp_kohm = -1/i(vrp)/1000
let iu_rp_over_vdd = iu_ua*rp_kohm/tran1.vsupply/1000
let itank_ma = i(vtank)*1000
let power_uw = (-i(vdd)-i(vtank))*tran1.vsupply*1e6
let vds_tank = v(vdd2)-v(tap)
let vdsat_tank = @m.xcomply.xtank_out.msky130_fd_pr__pfet_01v8[vdsat]
print iu_ua icml_ua rp_kohm iu_rp_over_vdd itank_ma power_uw vds_tank vdsat_tank
print v(iref_cp) v(nb_cml) v(vg_osc) v(itank) v(vcm) v(v_lo) v(v_mid) v(v_hi) v(vp_lo) v(vp_hi)

* ----------------------------------------------------------------------------
* Tank current compliance
* ----------------------------------------------------------------------------
dc vtap 0.6 0.9 0.15
let itap = i(vtap)
meas dc itap_600 find itap at=0.6
meas dc itap_900 find itap at=0.9
let itap_600_ma = itap_600*1000
let itap_900_ma = itap_900*1000
let rout_tank_ohm = 0.3/(itap_600-itap_900)
print itap_600_ma itap_900_ma rout_tank_ohm

* ----------------------------------------------------------------------------
* Cold start, en high from the first instant
* ----------------------------------------------------------------------------
alter @ipump[pulse] = [ 0 0 0 50p 50p 0.95n 8n ]
tran 0.2n 1u uic
let error_cml = abs(i(vtails)/tran1.final_cml-1)
let error_osc = abs(v(vg_osc)/tran1.final_osc-1)
let error_tank = abs(i(vtank)/tran1.final_tank-1)
let error_cp = abs(i(vpump)/tran1.final_cp-1)
meas tran t_cold_cml when error_cml=0.01 fall=last
meas tran t_cold_osc when error_osc=0.01 fall=last
meas tran t_cold_tank when error_tank=0.01 fall=last
meas tran t_cold_cp when error_cp=0.01 fall=last
let cold_cml_ns = t_cold_cml*1e9
let cold_osc_ns = t_cold_osc*1e9
let cold_tank_ns = t_cold_tank*1e9
let cold_cp_ns = t_cold_cp*1e9
print cold_cml_ns cold_osc_ns cold_tank_ns cold_cp_ns
.endc
.end
