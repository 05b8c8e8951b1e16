* Step 0, behavioural loop around the filter
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
.param first_ref=1
.param vlock=0.502

.include ../behavioural/bias_cgm.spice
.include ../behavioural/pfd.spice
.include ../behavioural/cp.spice
.include ../behavioural/lf.spice
.include ../behavioural/vco.spice
.include ../behavioural/mmd.spice
.include ../behavioural/div2.spice
.include ../behavioural/cml_buf.spice
.include ../../circuits/pll.spice

* supplies, the bench's own cells on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* 125 MHz reference with 50 ps edges
Vref refsource 0 pulse(0 {vdd} {first_ref} 50p 50p 3.95n 8n)
Xrefbuf ref refsource vbench 0 sg13g2_buf_4

* band 7, p = 8, enabled, not held
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd 0 ref hi lo hi hi hi lo lo lo lo hi out_p out_n fdiv late early pll

* loads
Cout_p out_p 0 150f
Cout_n out_n 0 150f
Xfdiv_load fdiv_q fdiv_qb fdiv lo hi vbench 0 sg13g2_dfrbp_1
Xlate_load late_q late_qb ref late hi vbench 0 sg13g2_dfrbp_1
Xearly_load early_q early_qb fdiv early hi vbench 0 sg13g2_dfrbp_1

* filter at the lock point
.ic v(xpll.vctrl_cp)={vlock} v(xpll.vctrl)={vlock} v(xpll.xlf.zero)={vlock}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference held low, first feedback edge
tran 6.7p 12n 0 6.7p
meas tran first_fb when v(fdiv)=0.6 rise=1
let start = first_fb - 150p
let stop = start + 513n
alterparam first_ref = $&start
reset

* 64 reference cycles from 150 ps ahead of it
tran 6.7p $&stop 0 6.7p
wrdata step0_behavioural.dat v(ref) v(fdiv) v(xpll.vctrl) v(xpll.vctrl_cp) i(vdd)
.endc
.end
