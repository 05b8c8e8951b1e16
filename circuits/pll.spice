* pll
.subckt pll vdd vss ref en hold band0 band1 band2 band3 p0 p1 p2 p3 out_p out_n fdiv late early
xbias vdd vss en ib_cp ib_amp ib_cml bias_cgm
xpfd vdd vss ref fdiv hold up upb dn dnb late early pfd
xcp vdd vss up upb dn dnb vctrl_cp en ib_cp cp
xlf vdd vss vctrl_cp vctrl hold lf
xvco vdd vss en vctrl band0 band1 band2 band3 ib_amp ck ckb vco
xmmd vdd vss ck p0 p1 p2 p3 fdiv mmd
xdiv2 vdd vss ckb q qb div2
xout vdd vss q qb out_p out_n ib_cml cml_buf
.ends pll
