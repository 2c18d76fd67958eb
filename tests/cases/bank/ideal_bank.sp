* ----------------------------------------------------------------------------
* ideal_bank.sp        Known-answer bank for the bank bench (tests/test_bank.py)
* ----------------------------------------------------------------------------
* A fixed 100 fF across d1/d2, and two units: 10 fF on band0 and 80 fF on
* band3, each in series with a conductance of 10 mS when its bit is high and
* 1 pS when low. A floating Cp of 200 fF a side meets at cpm, which holds
* 100 fF to vss, 5 kohm to vdd and a conductance of 1 S to vss when mode is
* high.
* At 4 GHz (w R C = 0.0251 and 0.2011) the bench must read c_off 200 fF in
* both modes, step_lsb 9.994 fF, step_msb 76.89 fF, msb_over_lsb 7.694 and
* q_msb 4.974. At 8 GHz in common mode a side sees 200 fF in series with
* half of 100 fF, 40.0 fF, in dual-tank mode, and 200 fF in series with 2 ohm
* (w R C = 0.0201), 199.92 fF, in fallback. The 5 kohm at cpm gives a side
* 64.0 uS in dual-tank mode: Y = jwCp (jwCm + G) / (jw (2 Cp + Cm) + G).
.subckt bank d1 d2 g1 g2 band0 band1 band2 band3 mode vdd vss
Cfix   d1 d2 100f
C0     d1 n0 10f
B0     n0 d2 I = v(n0,d2) * (1e-12 + 0.01 * u(v(band0,vss) - 0.9))
C3     d1 n3 80f
B3     n3 d2 I = v(n3,d2) * (1e-12 + 0.01 * u(v(band3,vss) - 0.9))
Cp1    d1 cpm 200f
Cp2    d2 cpm 200f
Cpm    cpm vss 100f
Rcpm   cpm vdd 5k
Bm     cpm vss I = v(cpm,vss) * (1e-12 + 1 * u(v(mode,vss) - 0.9))
Rg     g1 g2 1meg
.ends bank
