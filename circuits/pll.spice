* pll
* The oscillator has its own supply, vdd_osc, away from the dividers, the PFD and the CML buffer.
.subckt pll vdd vdd_osc vss ref en hold shift band0 band1 band2 band3 p0 p1 p2 p3 icp0 icp1 out_p out_n fdiv late early
xbias vdd vss en ib_cp ib_amp ib_cml ib_track bias_cgm
xpfd vdd vss ref fdiv hold up upb dn dnb late early pfd
xcp vdd vss up upb dn dnb vctrl_cp en ib_cp icp0 icp1 cp
xlf vdd vss vctrl_cp vctrl hold shift vmid lf
xvco vdd_osc vss en vctrl vtrack band0 band1 band2 band3 ib_amp ck ckb vco
xmmd vdd vss ck p0 p1 p2 p3 fdiv mmd
xdiv2 vdd vss ckb q qb div2
xout vdd vss q qb out_p out_n ib_cml cml_buf
.ends pll
