* Amplitude limit of the Colpitts core
* The regulated swing is set by the divider, vrep - vdet = vdd/3 against the detector's gain of about 0.66.
.subckt vco_amp vdd vss en g_p g_n vbias ib

* bias, 2.5 uA a unit of w=1u l=1u
XMB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; four units at 10 uA, long for mirror accuracy
XMTS tx ib vss vss sg13_lv_nmos w=3u l=1u ng=3 ; three units, 7.5 uA amplifier tail
XMT pt en tx vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch, tail off while disabled
XMPD pt pt vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; 7.5 uA, long for mirror accuracy
XMPT tail pt vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; copy of XMPD
XMSD peak ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one unit, discharges the hold capacitor
XMSR ref ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one unit, as XMSD

* reference divider, about 10 uA
XR1 vdd vrep vss rppd w=0.5u l=67u b=0 ; vrep at 0.71 vdd
XR2 vrep vdet vss rppd w=0.5u l=77u b=0 ; vdd/3 across it sets the swing
XR3 vdet vss vss rppd w=0.5u l=87u b=0 ; vdet at 0.38 vdd

* peak detector
* 30 fF couplings into about 15 fF at the follower gates, about 10 fF on each tank node
XCCP g_p detp cap_cmim w=4.4u l=4.4u ; 30 fF, keeps the tank load small
XCCN g_n detn cap_cmim w=4.4u l=4.4u ; as XCCP
XRDP detp vdet vss rppd w=0.5u l=96u b=0 ; 50 kOhm, corner near 100 MHz
XRDN detn vdet vss rppd w=0.5u l=96u b=0 ; as XRDP
XMDP vdd detp peak vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small gate load, weak inversion at 1.25 uA
XMDN vdd detn peak vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XCH peak vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, 2 mV droop a half cycle, 3 ns to follow the envelope
* replica of the detector at rest, so both follower drops cancel
XMRP vdd vrep ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XMRN vdd vrep ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XMDP
XCR ref vss cap_cmim w=11.5u l=11.5u ; as XCH

* error amplifier, output into the gate bias
XM1 da peak tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; weak inversion, inputs near 0.4 V
XM2 vbias ref tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; as XM1
XM3 da da z vss sg13_lv_nmos w=2u l=1u ng=1 ; long for output resistance
XM4 vbias da z vss sg13_lv_nmos w=2u l=1u ng=1 ; as XM3
* Held at vdd, vbias would feed the floating tail through XM2 backwards, so the load is cut while disabled.
XMZ z en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; switch, a few mV at 7.5 uA
XCV vbias vss cap_cmim w=36u l=36u ; 1.9 pF beside the core's own, 7.5 uA slews about 1.3 V/us at tt

* hold while disabled
XMH vbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; switch, holds vbias within mV of vdd

* fast descent while the pair is off
* A replica of the pair's device senses vbias. Above the knee it draws under 10 uA and an extra 10 uA pulls vbias down.
XMFR fg vbias vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ; pair's finger length, knee near 0.6 V at tt
XMFL fg ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; four units, 10 uA sets the knee
XMFP fx fg vbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch
XMFE fy en fx vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch, off while disabled
XMFS fy ib vss vss sg13_lv_nmos w=4u l=1u ng=4 ; four units, 10 uA

* fast attack above the target
* A 1:8 pair steers the tail to XA2 only when peak is well above ref. XAO takes the first 1.25 uA, so nothing
* reaches vbias while the main loop regulates, and a start-up overshoot meets up to 30 uA at once.
XAT atail pt vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; two units, 5 uA
XA1 vss peak atail vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; eight times XA2, sets the 35 mV threshold
XA2 an ref atail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; one eighth of XA1
XAO an ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ; half a unit, 1.25 uA dead zone
XA3 an an vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mirror input
XA4 ap an vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; eight times XA3
XA5 ap ap vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; mirror input
XA6 vbias ap vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; as XA5, up to 30 uA
.ends vco_amp
