* vco stand-in, 2.75 to 3.25 GHz in 16 bands, 170 MHz/V
.subckt vco vdd vss en vctrl band0 band1 band2 band3 ib ck ckb
Rib ib vss 60k
* varactor load on vctrl
Cvar vctrl vss 1.5p

Bcode code vss v = u(v(band0,vss) - 0.5*v(vdd,vss)) + 2*u(v(band1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(band2,vss) - 0.5*v(vdd,vss)) + 8*u(v(band3,vss) - 0.5*v(vdd,vss))
Bfreq freq vss v = 3.25 - v(code,vss)*0.5/15 + 0.17*(v(vctrl,vss) - 0.5*v(vdd,vss))

* Phase is kept as cycles away from 3 GHz, so the node stays small over a long run.
Bslip vss slip i = (time > 0 ? 1 : 0)*(v(freq,vss) - 3.0)
Cslip slip vss 1n
Rslip slip vss 1e15

Bon on vss v = u(v(en,vss) - 0.5*v(vdd,vss))
* ck starts low, which gives the transistor dividers an operating point
Bck ck vss v = v(on,vss)*0.5*v(vdd,vss)*(1 - tanh(4*cos(2*pi*(3e9*time + v(slip,vss)))))
Bckb ckb vss v = v(on,vss)*0.5*v(vdd,vss)*(1 + tanh(4*cos(2*pi*(3e9*time + v(slip,vss)))))
.ends vco
