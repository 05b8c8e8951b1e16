* Third-order passive loop filter with mid-rail hold
.subckt lf vdd vss vctrl_cp vctrl hold shift

* zero
XR1 vctrl_cp zero vss rppd w=2u l=53.9u b=0 ; 7.0 kOhm, 2 um wide like the pump's reference resistor
XC1A zero vss cap_cmim w=108u l=108u ; eight of 17.5 pF make C1 = 140 pF
XC1B zero vss cap_cmim w=108u l=108u ; C1
XC1C zero vss cap_cmim w=108u l=108u ; C1
XC1D zero vss cap_cmim w=108u l=108u ; C1
XC1E zero vss cap_cmim w=108u l=108u ; C1
XC1F zero vss cap_cmim w=108u l=108u ; C1
XC1G zero vss cap_cmim w=108u l=108u ; C1
XC1H zero vss cap_cmim w=108u l=108u ; C1
XC2 vctrl_cp vss cap_cmim w=44.7u l=44.7u ; C2 = 3.0 pF

* third pole
XR3 vctrl_cp vctrl vss rppd w=2u l=24.5u b=0 ; 3.2 kOhm
* C3 is 2.5 pF less the varactors' load on vctrl, 0.93 pF as the bank bench measures it at tt
XC3 vctrl vss cap_cmim w=32.4u l=32.4u ; C3 = 1.57 pF

* hold
XMHP holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic drive
XMHN holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive
XMTP top holdb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; about 50 Ohm against 10 kOhm, keeps mid at vdd/2
XRT top mid vss rppd w=1u l=38.6u b=0 ; 10 kOhm
XRB mid bottom vss rppd w=1u l=38.6u b=0 ; 10 kOhm
XMBN bottom hold vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; about 50 Ohm, matches XMTP
XMGN vctrl_cp hold mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; transmission gate, well under the 5 kOhm of the divider
XMGP vctrl_cp holdb mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; transmission gate

* wire
Cw1 vctrl_cp vss 5f
* wire
Cw2 vctrl vss 10f
.ends lf
