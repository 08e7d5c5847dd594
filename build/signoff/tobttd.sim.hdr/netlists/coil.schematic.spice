* coil
.subckt coil a b lval=1n
L1 a m {lval}
R1 m b {2*3.14159265*4e9*lval/10}
.ends coil
