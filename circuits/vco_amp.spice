* Amplitude loop of the Colpitts core
.subckt vco_amp vdd vss en g_p g_n vbias ib

* bias, 2.5 uA a unit of w=1u l=1u
XMB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; four units at 10 uA, long for mirror accuracy
XMTS tx ib vss vss sg13_lv_nmos w=160u l=1u ng=80 ; 160 units, 400 uA amplifier tail
XMT pt en tx vss sg13_lv_nmos w=20u l=0.13u ng=5 ; switch, tail off while disabled
XMPD pt pt vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 ; 400 uA, wide for a low drop at ss
XMPT tail pt vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 ; copy of XMPD
XMSD peak ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; four units, 10 uA discharge, detector pole near 200 MHz
XMSR ref ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; as XMSD

* reference divider, about 10 uA
XR1 vdd vrep vss rppd w=0.5u l=87.7u b=0 ; vrep at 0.62 vdd
XR2 vrep vdet vss rppd w=0.5u l=27.7u b=0 ; 0.12 vdd across it sets the swing, room for overshoot at ff
XR3 vdet vss vss rppd w=0.5u l=115.4u b=0 ; vdet at vdd/2, so the amplifier's output reaches 0.75 V

* peak detector
* Each input divides the tank swing by about two, so the followers stay inside the rating during overshoot.
XCCP g_p detp cap_cmim w=3.65u l=3.65u ; 20 fF
XCCN g_n detn cap_cmim w=3.65u l=3.65u ; as XCCP
XCSP detp vss cap_cmim w=3.16u l=3.16u ; 15 fF, with the follower's gate halves the swing
XCSN detn vss cap_cmim w=3.16u l=3.16u ; as XCSP
XRDP detp vdet vss rppd w=0.5u l=96u b=0 ; 50 kOhm, corner near 80 MHz
XRDN detn vdet vss rppd w=0.5u l=96u b=0 ; as XRDP
XMDP vdd detp peak vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small gate load, weak inversion at 5 uA
XMDN vdd detn peak vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XCH peak vss cap_cmim w=5.77u l=5.77u ; 50 fF beside 0.25 pF of XM1's gate, 6 mV droop a half cycle
* replica of the detector at rest, so both follower drops cancel
XMRP vdd vrep ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XMRN vdd vrep ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XCR ref vss cap_cmim w=5.77u l=5.77u ; as XCH

* transconductance amplifier into vbias
* The centre tap's capacitor in vco_core is the dominant pole, and its series resistor a zero near 28 MHz.
* The source resistors hold the transconductance near 2 mS, where the bare pair's would move 1.5 times
* between ss and ff on top of the oscillator's own envelope gain.
XM1 da peak s1 vdd sg13_lv_pmos w=160u l=0.26u ng=80 ; near weak inversion at 200 uA, short for a small gate load
XM2 vbias ref s2 vdd sg13_lv_pmos w=160u l=0.26u ng=80 ; as XM1
XRS1 tail s1 vss rppd w=5u l=4.6u b=0 ; 240 ohm, about the pair's 1/gm
XRS2 tail s2 vss rppd w=5u l=4.6u b=0 ; as XRS1
XM3 da da z vss sg13_lv_nmos w=30u l=0.5u ng=15 ; mirror pole above 1 GHz
XM4 vbias da z vss sg13_lv_nmos w=30u l=0.5u ng=15 ; as XM3
* Held at vdd, vbias would feed the floating tail through XM2 backwards, so the load is cut while disabled.
XMZ z en vss vss sg13_lv_nmos w=60u l=0.13u ng=15 ; switch, a few mV at 400 uA

* hold while disabled
XMH vbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; switch, holds vbias within mV of vdd

* start-up floor
* The ramp sits at vdd while disabled and falls at 2 V/us after enable. A follower keeps vbias above the ramp
* less a threshold, so the swing builds up slowly and does not overshoot. Below the regulated range after
* about 0.5 us, the follower then stays off.
XMRS ramp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; switch, ramp to vdd while disabled
XMRD ramp ib vss vss sg13_lv_nmos w=2u l=1u ng=2 ; two units, 5 uA
XCRP ramp vss cap_cmim w=40.8u l=40.8u ; 2.5 pF, 2 V/us
XMF vdd ramp vbias vss sg13_lv_nmos w=60u l=0.13u ng=15 ; takes the amplifier's 400 uA near a threshold
.ends vco_amp
