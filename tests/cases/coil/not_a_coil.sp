* ----------------------------------------------------------------------------
* not_a_coil.sp        A capacitor in the coil's ports, which must fail
* ----------------------------------------------------------------------------
.subckt not_a_coil a b ct vss
C1   a    b    1p
R1   a    ct   1e6
R2   ct   b    1e6
.ends not_a_coil
