* Pi model of a spiral coil
* The kit has no inductor model for ngspice, so the coil is plain R, L and C, and stays outside the drawn cell.
* Series R sets Q 11.8 alone. The oxide and substrate parts grow with the square root of L, and the coil
* keeps Q between 10 and 12 at 3 GHz from 2 nH to 10 nH with one end grounded.
.subckt coil_pi a b sub l=2n
L1 a mid {l}
* series loss, wL/R = 11.8 at 3 GHz
R1 mid b {l*1.6e9}
* oxide under each end
Coxa a suba {5e-15*sqrt(l/1e-9)}
Coxb b subb {5e-15*sqrt(l/1e-9)}
* substrate
Rsuba suba sub 400
Csuba suba sub {2e-15*sqrt(l/1e-9)}
Rsubb subb sub 400
Csubb subb sub {2e-15*sqrt(l/1e-9)}
.ends coil_pi
