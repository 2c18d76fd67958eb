* ----------------------------------------------------------------------------
* coil_q12.sp          Drain coil of Q 12, which the coil test must refuse
* ----------------------------------------------------------------------------
.subckt coil_q12 a b ct vss
Ra   a    xa   4.12
La   xa   ct   2n
Lb   ct   xb   2n
Rb   xb   b    4.12
Coa  a    sa   8f
Rsa  sa   vss  400
Cob  b    sb   8f
Rsb  sb   vss  400
Coc  ct   sc   10f
Rsc  sc   vss  400
.ends coil_q12
