* pll
* The oscillator has its own supply, vdd_osc, away from the dividers, the PFD and the CML buffer.
.subckt pll vdd vdd_osc vss ref en hold shift band0 band1 band2 band3 p0 p1 p2 p3 icp0 icp1 out_p out_n fdiv late
+ early freeze preset0 preset1 preset2 preset3 count fine0 fine1 fine2 fine3
xbias vdd vss en ib_cp ib_amp ib_cml ib_track bias_cgm
xpfd vdd vss ref fdiv hold up upb dn dnb late early pfd
xcp vdd vss up upb dn dnb vctrl_cp en ib_cp icp0 icp1 cp
xlf vdd vss vctrl_cp vctrl hold shift vmid lf
xtrack vdd vss en vctrl vmid vtrack hold freeze preset0 preset1 preset2 preset3 ib_track track
xvco vdd_osc vss en vctrl vtrack band0 band1 band2 band3 ib_amp ck ckb vco
xmmd vdd vss ck p0 p1 p2 p3 fdiv mmd
xdiv2 vdd vss ckb q qb div2
xfcount vdd vss count q fine0 fine1 fine2 fine3 fcount
* A disabled copy on qb matches the counter's clock gate on q, so the CML buffer sees equal loads in lock.
xfcount_dummy vdd vss vss qb dummy0 dummy1 dummy2 dummy3 fcount
xout vdd vss q qb out_p out_n ib_cml cml_buf
.ends pll
