* Step 2, transistor MMD
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
.param vlock=0.502
.param follow=1 first_ref=1 early1=1 early2=1 early3=1

.include ../behavioural/bias_cgm.spice
.include ../../circuits/pfd.spice
.include ../behavioural/cp.spice
.include ../../circuits/lf.spice
.include ../behavioural/vco.spice
.include ../../circuits/tspc23.spice
.include ../../circuits/mmd.spice
.include ../behavioural/div2.spice
.include ../behavioural/cml_buf.spice
.include ../../circuits/pll.spice

* supplies, the bench's own cells on vbench
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* 125 MHz reference with 50 ps edges, and up to three single edges for the divider's start-up
Vref periodic 0 pulse(0 {vdd} {first_ref} 50p 50p 3.95n 8n)
Vearly1 early1 periodic pulse(0 {vdd} {early1} 50p 50p 0.5n 1)
Vearly2 early2 early1 pulse(0 {vdd} {early2} 50p 50p 0.5n 1)
Vearly3 early3 early2 pulse(0 {vdd} {early3} 50p 50p 0.5n 1)
* In the pre-run the buffer takes fdiv instead, so the pump stays nearly idle.
Bsource refsource 0 v = {follow}*v(fdiv) + (1 - {follow})*min(v(early3), {vdd})
Xrefbuf ref refsource vbench 0 sg13g2_buf_4

* band 7, p = 8, enabled, not held
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd vdd 0 ref hi lo lo hi hi hi lo lo lo lo hi hi lo out_p out_n fdiv late early pll

* loads
Cout_p out_p 0 150f
Cout_n out_n 0 150f
* clock tree root on fdiv, flag inputs on late and early
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Xlate_load late_load late vbench 0 sg13g2_inv_1
Xearly_load early_load early vbench 0 sg13g2_inv_1

* filter at the lock point
.ic v(xpll.vctrl_cp)={vlock} v(xpll.vctrl)={vlock} v(xpll.xlf.zero)={vlock}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pre-run, fdiv edges and the buffer's delay
tran 6.7p 32n 0 6.7p
meas tran f1 when v(fdiv)=0.6 rise=1
meas tran f2 when v(fdiv)=0.6 rise=2
meas tran f3 when v(fdiv)=0.6 rise=3
meas tran f4 when v(fdiv)=0.6 rise=4
meas tran r1 when v(ref)=0.6 rise=1
let shift = 150p + (r1 - f1) + 25p

* The divider's first cycles after start-up are short. Each gets a reference edge 150 ps ahead of it,
* and the periodic reference starts 150 ps ahead of the first whole cycle.
if abs(f2 - f1 - 8e-9) < 0.15e-9
  let start = f1 - shift
else
  let edge1 = f1 - shift
  alterparam early1 = $&edge1
  if abs(f3 - f2 - 8e-9) < 0.15e-9
    let start = f2 - shift
  else
    let edge2 = f2 - shift
    alterparam early2 = $&edge2
    if abs(f4 - f3 - 8e-9) < 0.15e-9
      let start = f3 - shift
    else
      let edge3 = f3 - shift
      alterparam early3 = $&edge3
      let start = f4 - shift
    end
  end
end
let stop = start + 512.5n
alterparam first_ref = $&start
alterparam follow = 0
reset

* 64 reference cycles
tran 6.7p $&stop 0 6.7p
wrdata step2_mmd.dat v(ref) v(fdiv) v(xpll.vctrl) v(xpll.vctrl_cp) i(vdd)
.endc
.end
