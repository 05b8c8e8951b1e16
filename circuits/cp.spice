* Current-steering charge pump, 45 uA times (3 + code), V/R reference, replica matching
.subckt cp vdd vss up upb dn dnb vctrl_cp en ib icp0 icp1
* Junction areas of every device come from w and ng in the kit's model, which sets the charge sharing at the
* sources' drains.

* enable
XMEP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic drive
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive
XMX1 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, NMOS bias off
XMX2 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch, PMOS bias off
XMX3 gr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, reference off
XMX4 pcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; switch, up source off
XMX5 ncp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch, down source off

* pump code
XMC0P icp0b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic drive
XMC0N icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive
XMC1P icp1b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic drive
XMC1N icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive

* bias from ib
XMNB ib ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ; takes the 10 uA, Vgs about 0.45 V
XMNC pb ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 10 uA into the PMOS bias
XMPB pb pb vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ; PMOS bias diode, 10 uA

* V/R reference, 22.5 uA
XMDS top enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; about 200 Ohm in 60 kOhm
XRA top tap1 vss rppd w=1u l=77.5u b=0 ; three of 20 kOhm over one set vset to vdd/4
XRB tap1 tap2 vss rppd w=1u l=77.5u b=0 ; 20 kOhm
XRC tap2 vset vss rppd w=1u l=77.5u b=0 ; 20 kOhm
XRD vset vss vss rppd w=1u l=77.5u b=0 ; 20 kOhm
* 2 um wide like the filter's R, so Icp times R follows only vdd
XRR vr vss vss rppd w=2u l=101.8u b=0 ; 13.2 kOhm, vdd/4 across it gives 22.5 uA with the mirror's gain
XMR pcp gr vr vss sg13_lv_nmos w=20u l=0.5u ng=4 ; follower, wide for a low Vgs that keeps gr inside the amplifier's swing
XCR gr vss cap_cmim w=20u l=20u ; 0.6 pF, dominant pole of the reference loop
* PMOS-input amplifier, vset is near vdd/4
XMRT rt pb vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ; tail, 10 uA
XMR1 ra vset rt vdd sg13_lv_pmos w=16u l=1u ng=4 ; input pair, weak inversion for gain
XMR2 gr vr rt vdd sg13_lv_pmos w=16u l=1u ng=4 ; input pair
XMR3 ra ra vss vss sg13_lv_nmos w=1u l=4u ng=1 ; mirror load, long against the 0.3 V between ra and gr
XMR4 gr ra vss vss sg13_lv_nmos w=1u l=4u ng=1 ; mirror load

* up source, 6, 8, 10 or 12 units of the diode
XMPD pcp pcp vdd vdd sg13_lv_pmos w=50u l=1u ng=5 ; unit, 22.5 uA with 0.2 V of headroom at 1.14 V
XMPU su pcp vdd vdd sg13_lv_pmos w=300u l=1u ng=30 ; six units, 135 uA at every code
XMPU0 su pg0 vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; two units, 45 uA with icp0
XMPU1 su pg1 vdd vdd sg13_lv_pmos w=200u l=1u ng=20 ; four units, 90 uA with icp1
XCP vdd pcp cap_cmim w=36u l=36u ; about 2 pF, holds pcp against switching
XMSU vctrl_cp upb su vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 55 mV at 270 uA with vctrl at 0.9 V
XMSUD vdum up su vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; dummy side, same as XMSU
* The code switches the units' gates, so the units and their drains stay the same at every code.
XMG0N pg0 icp0 pcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMG0P pg0 icp0b pcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMG0O pg0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the two units off
XMG1N pg1 icp1 pcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMG1P pg1 icp1b pcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMG1O pg1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the four units off

* down source, the same units as the up source
XMND sd ncp vss vss sg13_lv_nmos w=36u l=2u ng=6 ; six replica units, 135 uA, long for output resistance
XMND0 sd ng0 vss vss sg13_lv_nmos w=12u l=2u ng=2 ; two units with icp0
XMND1 sd ng1 vss vss sg13_lv_nmos w=24u l=2u ng=4 ; four units with icp1
XMSD vctrl_cp dn sd vss sg13_lv_nmos w=6u l=0.13u ng=2 ; about 55 mV at 270 uA with vctrl at 0.3 V
XMSDD vdum dnb sd vss sg13_lv_nmos w=6u l=0.13u ng=2 ; dummy side, same as XMSD
XMH0N ng0 icp0 ncp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMH0P ng0 icp0b ncp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMH0O ng0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the two units off
XMH1N ng1 icp1 ncp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMH1P ng1 icp1b ncp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; gate switch, no current
XMH1O ng1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the four units off

* replica, one unit, forces the down current to the up current at vctrl
XMPR rsu pcp vdd vdd sg13_lv_pmos w=50u l=1u ng=5 ; one unit of XMPU
XMPRS vrep vss rsu vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; one eighth of XMSU, on, its drop at code 1
XMNRS vrep vdd rsd vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; one eighth of XMSD, on
XMNR rsd ncp vss vss sg13_lv_nmos w=6u l=2u ng=1 ; one unit of XMND
XCC vrep cz cap_cmim w=36u l=36u ; 2 pF Miller, splits the amplifier pole from the replica node
XRZ cz ncp vss rppd w=1u l=15.4u b=0 ; 4 kOhm, about 1/gm of the replica, moves the Miller zero out
* rail-to-rail amplifier, vrep to vctrl_cp, mirrored to ncp so its swing does not depend on vctrl
XMAT at ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ; NMOS tail, 10 uA
XMA1 aa vrep at vss sg13_lv_nmos w=8u l=1u ng=2 ; NMOS input pair, weak inversion
XMA2 ab vctrl_cp at vss sg13_lv_nmos w=8u l=1u ng=2 ; NMOS input pair
XMA3 aa aa vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; load, 5 uA, wide for the pair's headroom at vctrl 0.9 V
XMA4 ab ab vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; load, 5 uA
XMA5 ncp aa vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; copy of XMA3 into ncp
XMA6 ac ab vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; copy of XMA4
XMA7 ac ac vss vss sg13_lv_nmos w=4u l=2u ng=1 ; diode, 5 uA
XMA8 ncp ac vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMA7 out of ncp
XMBT bt pb vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ; PMOS tail, 10 uA
XMB1 ba vrep bt vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS input pair, weak inversion
XMB2 bb vctrl_cp bt vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS input pair
XMB3 ba ba vss vss sg13_lv_nmos w=4u l=2u ng=1 ; load, 5 uA, wide for the pair's headroom at vctrl 0.3 V
XMB4 bb bb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; load, 5 uA
XMB5 ncp ba vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMB3 out of ncp
XMB6 bc bb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMB4
XMB7 bc bc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; diode, 5 uA
XMB8 ncp bc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; copy of XMB7 into ncp

* dummy buffer, rail-to-rail unity gain, vdum follows vctrl_cp
XMCT ct ib vss vss sg13_lv_nmos w=5u l=2u ng=5 ; NMOS tail, 50 uA
XMC1 ca vctrl_cp ct vss sg13_lv_nmos w=8u l=1u ng=2 ; NMOS input pair, narrow so ct stays low at vctrl 0.9 V
XMC2 vdum vdum ct vss sg13_lv_nmos w=8u l=1u ng=2 ; NMOS input pair
XMC3 ca ca vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ; mirror load, wide so ca stays high at vctrl 0.9 V
XMC4 vdum ca vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ; mirror load
XMDT dt pb vdd vdd sg13_lv_pmos w=15u l=2u ng=5 ; PMOS tail, 50 uA
XMD1 da vctrl_cp dt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; PMOS input pair
XMD2 vdum vdum dt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; PMOS input pair
XMD3 da da vss vss sg13_lv_nmos w=5u l=1u ng=2 ; mirror load
XMD4 vdum da vss vss sg13_lv_nmos w=5u l=1u ng=2 ; mirror load
XCD vdum vss cap_cmim w=63u l=63u ; about 6 pF, carries the unmatched half of a pulse

* wire
Cw1 vctrl_cp vss 10f
* wire
Cw2 pcp vss 2f
* wire
Cw3 ncp vss 2f
.ends cp
