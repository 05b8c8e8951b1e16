* CML output buffer into the fabric's receiver
.subckt cml_buf vdd vss inp inn outp outn ib
XR1 vdd outn vss rppd w=10u l=3.5u b=0 ; 112 ohm, 0.45 V swing at 4 mA, 10 um wide for the current
XR2 vdd outp vss rppd w=10u l=3.5u b=0 ; as XR1
XM1 outn inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 ; steers all of the tail and keeps the tail above 0.15 V
XM2 outp inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 ; as XM1
XM3 tail ib vss vss sg13_lv_nmos w=200u l=0.26u ng=40 ; 400 times XM4, 4 mA
XM4 ib ib vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ; takes the 10 uA from the bias
* the tail's gate-drain capacitance kicks the high-impedance mirror gate every edge
XC1 ib vss cap_cmim w=20u l=20u ; 0.6 pF
.ends
