* ---------------------------------------------------------------------------
* coil.sp  lumped coil, Q = 10 at 4 GHz
* ---------------------------------------------------------------------------
* The kit has no inductor. Every coil of the channel (input, peaking, links,
* degeneration sections) is an instance of this model and sits outside the
* drawn core. The series resistance is fixed at its 4 GHz value wL/Q.

.subckt coil a b lval=1n
L1 a m {lval}
R1 m b {2*3.14159265*4e9*lval/10}
.ends coil
