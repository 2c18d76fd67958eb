* ----------------------------------------------------------------------------
* cm_tank.sp           Tanks of known common-mode impedance
* ----------------------------------------------------------------------------
* Each drain sees 50 ohm, 0.5 nH and 0.7916 pF to ground, which resonate at
* 8.00 GHz with |Z_cm| = 50 ohm. The capacitor between the drains carries no
* common-mode current.
.subckt cm_tank d1 d2
R1   d1   0    50
L1   d1   0    0.5n
C1   d1   0    0.7916p
R2   d2   0    50
L2   d2   0    0.5n
C2   d2   0    0.7916p
Cd   d1   d2   1p
.ends cm_tank
