* bias_cgm stand-in
.subckt bias_cgm vdd vss en ib_cp ib_amp ib_cml
Bcp vdd ib_cp i = 10u*u(v(en,vss) - 0.5*v(vdd,vss))
Bamp vdd ib_amp i = 10u*u(v(en,vss) - 0.5*v(vdd,vss))
Bcml vdd ib_cml i = 10u*u(v(en,vss) - 0.5*v(vdd,vss))
.ends bias_cgm
