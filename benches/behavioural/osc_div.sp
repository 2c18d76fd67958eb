* ----------------------------------------------------------------------------
* osc_div.sp           Behavioural oscillator and divide-by-32
* ----------------------------------------------------------------------------
* Stands in for the oscillator and the whole divider chain in the settling
* run of the two-run form only. Frequency is a quadratic in each tuning
* input, fitted to the oscillator bench at the corner around the lock point:
* f0 at vtune_i = vi0 and vtune_p = vcm, slopes kvi and kvp, curvatures qvi
* and qvp. An XSPICE square oscillator integrates the frequency and puts
* each edge on a breakpoint of its own, so the edges stay exact at the long
* steps between them, where a smooth edge of a B source would not. The
* divider's delay, less that of the kit buffer that gives the detector a real
* edge, enters as a first-order lag on the tuning, which matches the phase of
* a pure delay within the loop's band. The tuning inputs carry the varactor
* loads measured on the oscillator, and itank the tank's DC load on the bias.

.subckt osc_div fbi vtune_i vtune_p vcm itank vdd vss
+ f0=4e9 vi0=0.9 kvi=130e6 qvi=0 kvp=300e6 qvp=0 delay=0.5n cvi=50f cvp=100f rtank=100

* tuning, in MHz of the feedback
Btune tune vss V = {(f0 + kvi*(v(vtune_i,vss) - vi0) + qvi*(v(vtune_i,vss) - vi0)**2
+ + kvp*v(vtune_p,vcm) + qvp*v(vtune_p,vcm)**2)/32e6}

* divider delay
Rlag tune control 1k
Clag control vss {max(delay, 1p)/1k}

* feedback square wave, low for the first half cycle
Aosc %v(control) %v(square) oscillator
.model oscillator square(cntl_array=[0 1000] freq_array=[0 1e9] out_low=0 out_high=1
+ duty_cycle=0.5 rise_time=30p fall_time=30p)
Rsquare square vss 1e9
Bsquare drive_source vss V = {v(square,vss)*v(vdd,vss)}
Rdrive drive_source drive 50
Xbuffer drive vss vss vdd vdd fbi sky130_fd_sc_hd__clkbuf_2

* loads of the oscillator on the loop and the bias
Cvi vtune_i vss {cvi}
Cvp vtune_p vss {cvp}
Rtank itank vss {rtank}
.ends osc_div
