* Tristate PFD with hold, late and early flags
.subckt pfd vdd vss ref fb hold up upb dn dnb late early

XTIE hi vdd vss sg13g2_tiehi

* phase detector
XFU qu qun ref hi rstb vdd vss sg13g2_dfrbp_1
XFD qd qdn fb hi rstb vdd vss sg13g2_dfrbp_1
XAND both qu qd vdd vss sg13g2_and2_1
XDLY bothd both vdd vss sg13g2_dlygate4sd1_1
XNOR rstb bothd hold vdd vss sg13g2_nor2_2

* pump drive
* Q_N of the kit flip-flop leads Q by one inverter, so the Q_N side passes a gate of matching delay.
XMUTN qunm vdd qun vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, delay of one kit inverter
XMUTP qunm vss qun vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pass gate
XMUP up qunm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives about 10 fF of pump switch gate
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
* The flags trip at a phase error of the sample delay less the reset path (0.7 ns at tt), so the delay is
* about 2.1 ns at tt to put that point midway between the largest normal lag (0.82 ns) and a slip (2.5 ns).
XRD1 ref1 ref vdd vss sg13g2_dlygate4sd3_1
XRD2 ref2 ref1 vdd vss sg13g2_dlygate4sd3_1
XRD3 ref3 ref2 vdd vss sg13g2_dlygate4sd3_1
XRD4 ref4 ref3 vdd vss sg13g2_dlygate4sd3_1
XRD5 ref5 ref4 vdd vss sg13g2_dlygate4sd3_1
XRD6 refd ref5 vdd vss sg13g2_dlygate4sd3_1
XFD1 fb1 fb vdd vss sg13g2_dlygate4sd3_1
XFD2 fb2 fb1 vdd vss sg13g2_dlygate4sd3_1
XFD3 fb3 fb2 vdd vss sg13g2_dlygate4sd3_1
XFD4 fb4 fb3 vdd vss sg13g2_dlygate4sd3_1
XFD5 fb5 fb4 vdd vss sg13g2_dlygate4sd3_1
XFD6 fbd fb5 vdd vss sg13g2_dlygate4sd3_1

* flags
XFL late lateb refd qu hi vdd vss sg13g2_dfrbp_1
XFE early earlyb fbd qd hi vdd vss sg13g2_dfrbp_1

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
