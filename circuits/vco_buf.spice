* Tank to CMOS clock buffer, ck from g_p and ckb from g_n
* Each input inverter is biased at its own threshold by its feedback resistor, so the tank's level does not matter.
.subckt vco_buf vdd vss g_p g_n ck ckb
* Each input divides the tank swing by about 0.6, so the inverters stay inside the rating during overshoot.
XCP g_p xp cap_cmim w=4.47u l=4.47u ; 30 fF
XCN g_n xn cap_cmim w=4.47u l=4.47u ; as XCP
XCSP xp vss cap_cmim w=3.16u l=3.16u ; 15 fF, with the inverter's 6 fF
XCSN xn vss cap_cmim w=3.16u l=3.16u ; as XCSP
XRP xp yp vss rppd w=0.5u l=38u b=0 ; 20 kOhm, corner near 150 MHz
XRN xn yn vss rppd w=0.5u l=38u b=0 ; as XRP
XN1P yp xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small, 6 fF of input
XP1P yp xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice XN1P, threshold near mid-rail
XN1N yn xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XN1P
XP1N yn xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XP1P
XN2P ck yp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; drives 25 fF in under 25 ps at ss
XP2P ck yp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; twice XN2P
XN2N ckb yn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XN2P
XP2N ckb yn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as XP2P
* wire
CwP yp vss 2f
* wire
CwN yn vss 2f
.ends vco_buf
