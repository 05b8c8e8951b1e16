* cp stand-in, 45 uA times (3 + code) each way, code from icp0 and icp1
.subckt cp vdd vss up upb dn dnb vctrl_cp en ib icp0 icp1
Rib ib vss 60k
* Off in the operating point, where an ideal current into the filter's capacitors has no solution
Bup vdd vctrl_cp i = (time > 0 ? 45u : 0)*(3 + u(v(icp0,vss) - 0.5*v(vdd,vss)) + 2*u(v(icp1,vss) - 0.5*v(vdd,vss)))*u(v(en,vss) - 0.5*v(vdd,vss))*max(0, min(1, v(up,vss)/v(vdd,vss)))
Bdn vctrl_cp vss i = (time > 0 ? 45u : 0)*(3 + u(v(icp0,vss) - 0.5*v(vdd,vss)) + 2*u(v(icp1,vss) - 0.5*v(vdd,vss)))*u(v(en,vss) - 0.5*v(vdd,vss))*max(0, min(1, v(dn,vss)/v(vdd,vss)))
.ends cp
