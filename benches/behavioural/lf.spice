* lf stand-in
.subckt lf vdd vss vctrl_cp vctrl hold
R1 vctrl_cp zero 7.0k
C1 zero vss 140p
C2 vctrl_cp vss 3.0p
R3 vctrl_cp vctrl 3.2k
* 2.5 pF less the oscillator's 1.5 pF on vctrl
C3 vctrl vss 1.0p

* hold at mid-rail
Rtop vdd mid 10k
Rbottom mid vss 10k
Shold vctrl_cp mid hold vss lf_switch
.model lf_switch sw(vt=0.6 vh=0.1 ron=500 roff=1e12)
.ends lf
