* ----------------------------------------------------------------------------
* coil_p.sp            Centre-tapped coil, pi model of Q 10
* ----------------------------------------------------------------------------
* Each half is a series L and R, and every terminal has an oxide capacitance
* in series with a substrate resistance to vss. The halves are uncoupled, so
* the odd mode sees one half per side and so does the even mode.

.subckt coil_p a b ct vss
Ra   a    xa   4.555    $ differential Q 10.0 at 4 GHz with the substrate branch
La   xa   ct   1.846n   $ with coil_s at the same scale, bands from 3.63 to 4.32 GHz at tt
Lb   ct   xb   1.846n
Rb   xb   b    4.555

* substrate
Coa  a    sa   8f
Rsa  sa   vss  400
Cob  b    sb   8f
Rsb  sb   vss  400
Coc  ct   sc   10f
Rsc  sc   vss  400
.ends coil_p
