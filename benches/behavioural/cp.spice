* cp stand-in, 180 uA each way
.subckt cp vdd vss up upb dn dnb vctrl_cp en ib
Rib ib vss 60k
Bup vdd vctrl_cp i = 180u*u(v(en,vss) - 0.5*v(vdd,vss))*max(0, min(1, v(up,vss)/v(vdd,vss)))
Bdn vctrl_cp vss i = 180u*u(v(en,vss) - 0.5*v(vdd,vss))*max(0, min(1, v(dn,vss)/v(vdd,vss)))
.ends cp
