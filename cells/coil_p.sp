* ----------------------------------------------------------------------------
* coil_p.sp            Centre-tapped coil, pi model of Q 10
* ----------------------------------------------------------------------------
* Each half is a series L and R, and every terminal has an oxide capacitance
* in series with a substrate resistance to vss. The halves are uncoupled, so
* the odd mode sees one half per side and so does the even mode.

.subckt coil_p a b ct vss
Ra   a    xa   10.3
La   xa   ct   5e-09
Lb   ct   xb   5e-09
Rb   xb   b    10.3

* substrate
Coa  a    sa   2e-14
Rsa  sa   vss  400
Cob  b    sb   2e-14
Rsb  sb   vss  400
Coc  ct   sc   1e-14
Rsc  sc   vss  400
.ends coil_p
