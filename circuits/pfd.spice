* Tristate PFD with hold, late and early flags
.subckt pfd vdd vss ref fb hold up upb dn dnb late early

XTIE hi vdd vss sg13g2_tiehi ; data input of the flip-flops

* phase detector
XFU qu qun ref hi rstb vdd vss sg13g2_dfrbp_1 ; reference side
XFD qd qdn fb hi rstb vdd vss sg13g2_dfrbp_1 ; feedback side, same cell
* One and-or-invert gate resets both, and a short pulse still turns both switches fully on.
XRST rstb qu qd hold vdd vss sg13g2_a21oi_1 ; reset while both are up or while held

* pump drive
* Q_N of the kit flip-flop leads Q by one inverter, so the Q_N side passes a gate of matching delay.
XMUTN qunm vdd qun vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, delay of one kit inverter
XMUTP qunm vss qun vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pass gate
XMUP up qunm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives about 30 fF of pump switch gate, edges well inside the pulse
XMUN up qunm vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; half the PMOS for equal edges
XMUBP upb qu vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as XMUP
XMUBN upb qu vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; same as XMUN
XMDTN qdnm vdd qdn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as XMUTN
XMDTP qdnm vss qdn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as XMUTP
XMDP dn qdnm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as XMUP
XMDN dn qdnm vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; same as XMUN
XMDBP dnb qd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as XMUP
XMDBN dnb qd vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; same as XMUN

* sample delay
* The flags trip at a phase error of the sample delay less the reset path (0.59 ns at tt), so the delay of
* about 2.1 ns at tt puts that point at 1.48 ns, between the largest normal lag (0.82 ns) and a slip (2.5 ns).
XRD1 ref1 ref vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XRD2 ref2 ref1 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XRD3 ref3 ref2 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XRD4 ref4 ref3 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XRD5 ref5 ref4 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XRD6 refd ref5 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD1 fb1 fb vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD2 fb2 fb1 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD3 fb3 fb2 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD4 fb4 fb3 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD5 fb5 fb4 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay
XFD6 fbd fb5 vdd vss sg13g2_dlygate4sd3_1 ; a sixth of the sample delay

* flags
XFL late lateb refd qu hi vdd vss sg13g2_dfrbp_1 ; qu still high at the delayed reference
XFE early earlyb fbd qd hi vdd vss sg13g2_dfrbp_1 ; qd still high at the delayed feedback

* wire
Cw1 rstb vss 2f
* wire
Cw2 up vss 5f
* wire
Cw3 upb vss 5f
* wire
Cw4 dn vss 5f
* wire
Cw5 dnb vss 5f
.ends pfd
