* ----------------------------------------------------------------------------
* osc_div.sp           Behavioural oscillator and divide-by-32
* ----------------------------------------------------------------------------
* Stands in for the oscillator and the whole divider chain in the settling
* run of the two-run form only. The feedback is a square wave at f/32, where
* f follows the tuning line fitted to the oscillator bench at the corner
* (f0 at vtune_i = vi0 and vtune_p = vcm, gains kvi and kvp in Hz/V). The
* kit buffer gives the detector a real edge.

.subckt osc_div fbi vtune_i vtune_p vcm vdd vss f0=4e9 kvi=130e6 kvp=300e6 vi0=0.9 delay=0

* tuning line, in MHz of the feedback
Bcontrol control vss V = {(f0 + kvi*(v(vtune_i,vss) - vi0) + kvp*(v(vtune_p,vss) - v(vcm,vss)))/32e6}
Rcontrol control vss 1e9

* feedback oscillator
Aosc %v(control) %v(square) oscillator
.model oscillator square(cntl_array=[0 1000] freq_array=[0 1e9] out_low=0 out_high=1.8
+ duty_cycle=0.5 rise_time=30p fall_time=30p)
Rsquare square vss 1e9

* detector drive
Xbuffer square vss vss vdd vdd fbi sky130_fd_sc_hd__clkbuf_2
.ends
