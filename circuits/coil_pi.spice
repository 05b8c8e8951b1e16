* Pi model of a spiral coil
* The kit has no inductor model for ngspice, so the coil is plain R, L and C, and stays outside the drawn cell.
* Series R gives Q about 11 at 3 GHz, and the oxide and substrate parts scale with L as the coil's area does.
.subckt coil_pi a b sub l=2n
L1 a mid {l}
* series loss, wL/R = 11.8 at 3 GHz
R1 mid b {l*1.6e9}
* oxide under each end, 5 fF per nH
Coxa a suba {l*5e-6}
Coxb b subb {l*5e-6}
* substrate
Rsuba suba sub 400
Csuba suba sub {l*2e-6}
Rsubb subb sub 400
Csubb subb sub {l*2e-6}
.ends coil_pi
