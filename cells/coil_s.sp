* ----------------------------------------------------------------------------
* coil_s.sp            Centre-tapped coil, pi model of Q 10
* ----------------------------------------------------------------------------
* Each half is a series L and R, and every terminal has an oxide capacitance
* in series with a substrate resistance to vss. The halves are uncoupled, so
* the odd mode sees one half per side and so does the even mode.

.subckt coil_s a b ct vss
Ra   a    xa   2.933    $ differential Q 10.0 at 4 GHz with the substrate branch
La   xa   ct   1.17437n   $ 0.636 of coil_p, which holds the gate gain
Lb   ct   xb   1.17437n
Rb   xb   b    2.933

* substrate
Coa  a    sa   5.1f
Rsa  sa   vss  400
Cob  b    sb   5.1f
Rsb  sb   vss  400
Coc  ct   sc   10f
Rsc  sc   vss  400
.ends coil_s
