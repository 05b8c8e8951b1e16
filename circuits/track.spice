* Tracking integrator of the two-path tuning, d(vtrack)/dt = (gm/C)(vmid - vctrl), gm/(2 pi C) about 3 kHz
.subckt track vdd vss en vctrl vmid vtrack hold freeze preset0 preset1 preset2 preset3 ib
* Every device of the integrator runs near 12 nA, where an sg13_lv NMOS of W/L 1 sits at Vgs 0 to 0.1 V, so the
* bias and mirror devices are long and narrow to keep 4 UT across them at 125 C.

* logic
XLE enb en vdd vss sg13g2_inv_1 ; enable
XLH holdb_on hold en vdd vss sg13g2_nand2_1 ; hold while enabled
XLHI hold_on holdb_on vdd vss sg13g2_inv_1 ; hold while enabled
XLR run freeze hold enb vdd vss sg13g2_nor3_1 ; integrator connected
XLRI runb run vdd vss sg13g2_inv_1 ; for the down path's gate
XLB0 presetb0 preset0 vdd vss sg13g2_inv_1 ; decoder literal
XLB1 presetb1 preset1 vdd vss sg13g2_inv_1 ; decoder literal
XLB2 presetb2 preset2 vdd vss sg13g2_inv_1 ; decoder literal
XLB3 presetb3 preset3 vdd vss sg13g2_inv_1 ; decoder literal

* bias, 10 uA from ib down to about 12 nA in two steps of equal-width fingers
XMSE ib en nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; breaks ib while disabled, 5 mV at 10 uA
XMB1 nb1 nb1 vss vss sg13_lv_nmos w=20u l=2u ng=20 ; takes the 10 uA, twenty units
XMB2 pb1 nb1 vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one unit, 0.5 uA, long against the drain voltage it sees
XMB3 pb1 pb1 vdd vdd sg13_lv_pmos w=17.5u l=2u ng=35 ; PMOS diode, 35 fingers of 0.5 um, sets the tail for near 3 kHz at tt
XMB4 nb2 pb1 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; one finger of twice the length, near 12 nA into the NMOS diode
XMB5 nb2 nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; NMOS diode at about 12 nA, W/L 1/40 keeps Vgs above 4 UT
XMD1 nb1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, bias off
XMD2 pb1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; switch, bias off
XMD3 nb2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, bias off

* transconductor, gm = half the tail over n UT, about 180 nS at tt
* The sign is the pair's gate order: vmid on XM1 raises vtrack while vctrl sits below vmid. Swap the two gates
* to reverse it.
XMT tail nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; tail, copy of XMB5
XM1 up1 vmid tail vss sg13_lv_nmos w=4u l=4u ng=1 ; pair, 16 um2 for 1 mV sigma of Vt, deep weak inversion
XM2 dn1 vctrl tail vss sg13_lv_nmos w=4u l=4u ng=1 ; pair
XM3 up1 up1 vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ; load diode, 32 um2 for 0.4 mV sigma, long so XM6 copies XM4 at its higher Vsd
XM4 dn1 dn1 vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ; load diode
XM5 up_out up1 vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ; unity copy of XM3 into vtrack, long for output resistance
XM6 dn2 dn1 vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ; unity copy of XM4
* An sg13_lv NMOS copy at 12 nA gives 27 % more current at Vds 1 V than at 0.1 V even 40 um long, so XM7's
* drain is lifted by a follower to about 0.37 V at tt, toward the middle of vtrack's range, from its Vgs.
XM7 dn2 dn3 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; NMOS mirror input, W/L 1/40 like XMB5
XMF vdd dn2 dn3 vss sg13_lv_nmos w=1u l=40u ng=1 ; follower, closes XM7's loop one Vgs below its drain
XMFS dn3 nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; follower sink, copy of XMB5
XM8 dn_out dn3 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; unity copy of XM7 out of vtrack
* A PMOS diffusion on vtrack leaks about 0.1 nA per volt of reverse bias to its well at ss and 125 C even at
* 0.3 um (94 pA at 1 V for 1 um), an NMOS one a few pA. Near zero bias a PMOS junction passes about 0.2 pA per
* mV per um. So every PMOS on vtrack has its well on a node that follows vtrack: the up switch's on its source,
* the preset switch's on the bus, and both are held there by the copy below.
XSP vtrack up_gate up_out up_out sg13_lv_pmos w=0.3u l=0.13u ng=1 ; output switch, open while frozen, held or above the high level
XSN vtrack dn_gate dn_out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output switch, open while frozen, held or below the low level
* An open output switch's outer node is parked on the copy of vtrack, so that no junction on vtrack sees more
* than the copy's error and no switch on it a larger drain voltage. Frozen at ss, 45 pA at 0.95 V, 28 pA at 0.136 V.
XUPN up_out up_gate copy vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; park, low levels
XUPP up_out up_on copy copy sg13_lv_pmos w=0.3u l=0.13u ng=1 ; park, high levels
XDPN dn_out dn_off copy vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; park, low levels
XDPP dn_out dn_gate copy copy sg13_lv_pmos w=0.3u l=0.13u ng=1 ; park, high levels
XC vtrack vss cap_cmim w=81.6u l=81.6u ; 10.0 pF

* clamp references, always on, 400 kOhm for 3 uA
XMCS ctop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; switch, about 1 mV off the taps
XRC1 ctop chigh vss rppd w=0.5u l=111.5u b=0 ; 0.145 of the string, chigh at 0.855 vdd, 1.077 V at ff
XRC2 chigh cmid vss rppd w=0.5u l=273.1u b=0 ; 0.355
XRC3 cmid clow vss rppd w=0.5u l=300.0u b=0 ; 0.39, clow at 0.11 vdd, 0.125 V at ss
XRC4 clow vss vss rppd w=0.5u l=84.6u b=0 ; 0.11
* The comparators at 12 nA take about 10 us, in which the integrator moves about 10 mV past a level, and their
* 3 sigma offset is about 10 mV, so the levels sit 0.02 V inside 0.1 V at ss and 1.1 V at ff.

* clamps, two comparators that open an output switch, so no clamp current flows from vtrack inside the range
* Both compare followers of vtrack and of the level, which brings the common mode to where an NMOS pair with PMOS
* loads has headroom: down from about 1 V through NMOS followers, up from about 0.1 V through PMOS followers.
XQHF1 vdd vtrack qh_s vss sg13_lv_nmos w=1u l=40u ng=1 ; follower of vtrack, gate only on vtrack
XQHF2 vdd chigh qh_r vss sg13_lv_nmos w=1u l=40u ng=1 ; follower of the level, same as XQHF1
XQHS1 qh_s nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; follower sink, copy of XMB5
XQHS2 qh_r nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; follower sink, copy of XMB5
XQHT qh_t nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; tail, copy of XMB5
XQH1 qh_d qh_s qh_t vss sg13_lv_nmos w=2u l=2u ng=1 ; pair, 2.8 mV sigma on the level
XQH2 qh_o qh_r qh_t vss sg13_lv_nmos w=2u l=2u ng=1 ; pair
XQH3 qh_d qh_d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; load diode, wide for a low Vsg at the pair's high common mode
XQH4 qh_o qh_d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; load copy
XQH5 under_high qh_o vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; second stage, on by far at qh_o's low level, 1 nA off at ss
XQH6 under_high nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; second stage sink, copy of XMB5
XQHD under_high enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, low while disabled
XQLF1 vss vtrack ql_s vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; follower of vtrack, gate only on vtrack
XQLF2 vss clow ql_r vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; follower of the level, same as XQLF1
XQLS1 ql_s pb1 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; follower source, copy of XMB4
XQLS2 ql_r pb1 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; follower source, copy of XMB4
XQLT ql_t nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; tail, copy of XMB5
XQL1 ql_d ql_s ql_t vss sg13_lv_nmos w=2u l=2u ng=1 ; pair, 2.8 mV sigma on the level
XQL2 ql_o ql_r ql_t vss sg13_lv_nmos w=2u l=2u ng=1 ; pair
XQL3 ql_d ql_d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; load diode
XQL4 ql_o ql_d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; load copy
XQL5 under_low ql_o vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; second stage, as XQH5
XQL6 under_low nb2 vss vss sg13_lv_nmos w=1u l=40u ng=1 ; second stage sink, copy of XMB5
XQLD under_low enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, low while disabled
XLU up_gate run under_high vdd vss sg13g2_nand2_1 ; up path on while running below the high level
XLUI up_on up_gate vdd vss sg13g2_inv_1 ; for the up park's PMOS
XLD dn_gate runb under_low vdd vss sg13g2_nor2_1 ; down path on while running above the low level
XLDI dn_off dn_gate vdd vss sg13g2_inv_1 ; for the down park's NMOS

* copy of vtrack onto the preset bus and the parked nodes, a follower of two simple OTAs side by side, 2.5 uA
* The NMOS pair serves vtrack above about 0.5 V and the PMOS pair below about 0.6 V. Both take vtrack on
* their diode side, so each is non-inverting from vtrack, and the shared output is the inverting input.
* At ss the copy sits 11.6 mV above vtrack at 0.12 V, 16 mV below it at 0.95 V and within 8.3 mV from 0.2 to 0.8 V.
XCR1 pc1 nb1 vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one unit of XMB1, 0.5 uA
XCR2 pc1 pc1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; PMOS diode for the PMOS pair's tail
XCNT cn_t nb1 vss vss sg13_lv_nmos w=2u l=2u ng=2 ; NMOS pair's tail, two units, 1 uA
XCN1 cn_d vtrack cn_t vss sg13_lv_nmos w=2u l=4u ng=1 ; pair, gate only on vtrack, narrow for a Vgs that leaves XCN1 0.15 V of Vds at 0.95 V at ss
XCN2 copy copy cn_t vss sg13_lv_nmos w=2u l=4u ng=1 ; pair
XCN3 cn_d cn_d vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ; load diode, wide for a low Vsg, 0.4 V at ss, and long against the output's Vds
XCN4 copy cn_d vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ; load copy
XCPT cp_t pc1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ; PMOS pair's tail, 1 uA
XCP1 cp_d vtrack cp_t cp_t sg13_lv_pmos w=2u l=4u ng=1 ; pair, gate only on vtrack, well on its sources for headroom
XCP2 copy copy cp_t cp_t sg13_lv_pmos w=2u l=4u ng=1 ; pair
XCP3 cp_d cp_d vss vss sg13_lv_nmos w=8u l=4u ng=2 ; load diode, wide for a low Vgs, 0.17 V at ss
XCP4 copy cp_d vss vss sg13_lv_nmos w=8u l=4u ng=2 ; load copy

* ladder switches, matched so that the centre tap stays at vdd/2
XMLT ltop holdb_on vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 ; top switch, 16 Ohm at tt, 21 Ohm at ss
XMLB lbot en vss vss sg13_lv_nmos w=48u l=0.13u ng=16 ; bottom switch, 13 Ohm at tt, 19 Ohm at ss, on while enabled so that the taps rest at vss between holds

* preset ladder from vdd while hold is high, 6.3 kOhm: 2.5 units, fifteen units of 300 Ohm between the taps of
* codes 0 to 15, then 3.5 units, so code 8 sits at vdd/2 and the taps step vdd/21 inside the clamp levels
* Its Thevenin resistance of up to 1.7 kOhm at ss, a tap gate and the preset switch settle 11 pF within 2 mV in
* 0.17 us at ss, and it takes about 180 uA at tt while hold is high.
XRUB lbot t0 vss rppd w=4u l=11.55u b=0 ; 2.5 units, 750 Ohm
XRU1 t0 t1 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU2 t1 t2 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU3 t2 t3 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU4 t3 t4 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU5 t4 t5 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU6 t5 t6 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU7 t6 t7 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU8 t7 t8 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU9 t8 t9 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU10 t9 t10 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU11 t10 t11 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU12 t11 t12 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU13 t12 t13 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU14 t13 t14 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRU15 t14 t15 vss rppd w=4u l=4.62u b=0 ; unit, 300 Ohm
XRUT t15 ltop vss rppd w=4u l=16.17u b=0 ; 3.5 units, 1050 Ohm

* tap decoder, one transmission gate a code onto the preset bus
XDC0 dec0 preset0 preset1 preset2 preset3 vdd vss sg13g2_nor4_1 ; code 0
XDS0 selb0 dec0 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI0 sel0 selb0 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN0 bus sel0 t0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 0, 0.14 to 0.83 kOhm with its PMOS at ss
XTP0 bus selb0 t0 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 0
XDC1 dec1 presetb0 preset1 preset2 preset3 vdd vss sg13g2_nor4_1 ; code 1
XDS1 selb1 dec1 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI1 sel1 selb1 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN1 bus sel1 t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 1, 0.14 to 0.83 kOhm with its PMOS at ss
XTP1 bus selb1 t1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 1
XDC2 dec2 preset0 presetb1 preset2 preset3 vdd vss sg13g2_nor4_1 ; code 2
XDS2 selb2 dec2 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI2 sel2 selb2 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN2 bus sel2 t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 2, 0.14 to 0.83 kOhm with its PMOS at ss
XTP2 bus selb2 t2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 2
XDC3 dec3 presetb0 presetb1 preset2 preset3 vdd vss sg13g2_nor4_1 ; code 3
XDS3 selb3 dec3 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI3 sel3 selb3 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN3 bus sel3 t3 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 3, 0.14 to 0.83 kOhm with its PMOS at ss
XTP3 bus selb3 t3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 3
XDC4 dec4 preset0 preset1 presetb2 preset3 vdd vss sg13g2_nor4_1 ; code 4
XDS4 selb4 dec4 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI4 sel4 selb4 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN4 bus sel4 t4 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 4, 0.14 to 0.83 kOhm with its PMOS at ss
XTP4 bus selb4 t4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 4
XDC5 dec5 presetb0 preset1 presetb2 preset3 vdd vss sg13g2_nor4_1 ; code 5
XDS5 selb5 dec5 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI5 sel5 selb5 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN5 bus sel5 t5 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 5, 0.14 to 0.83 kOhm with its PMOS at ss
XTP5 bus selb5 t5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 5
XDC6 dec6 preset0 presetb1 presetb2 preset3 vdd vss sg13g2_nor4_1 ; code 6
XDS6 selb6 dec6 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI6 sel6 selb6 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN6 bus sel6 t6 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 6, 0.14 to 0.83 kOhm with its PMOS at ss
XTP6 bus selb6 t6 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 6
XDC7 dec7 presetb0 presetb1 presetb2 preset3 vdd vss sg13g2_nor4_1 ; code 7
XDS7 selb7 dec7 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI7 sel7 selb7 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN7 bus sel7 t7 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 7, 0.14 to 0.83 kOhm with its PMOS at ss
XTP7 bus selb7 t7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 7
XDC8 dec8 preset0 preset1 preset2 presetb3 vdd vss sg13g2_nor4_1 ; code 8
XDS8 selb8 dec8 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI8 sel8 selb8 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN8 bus sel8 t8 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 8, 0.14 to 0.83 kOhm with its PMOS at ss
XTP8 bus selb8 t8 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 8
XDC9 dec9 presetb0 preset1 preset2 presetb3 vdd vss sg13g2_nor4_1 ; code 9
XDS9 selb9 dec9 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI9 sel9 selb9 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN9 bus sel9 t9 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 9, 0.14 to 0.83 kOhm with its PMOS at ss
XTP9 bus selb9 t9 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 9
XDC10 dec10 preset0 presetb1 preset2 presetb3 vdd vss sg13g2_nor4_1 ; code 10
XDS10 selb10 dec10 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI10 sel10 selb10 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN10 bus sel10 t10 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 10, 0.14 to 0.83 kOhm with its PMOS at ss
XTP10 bus selb10 t10 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 10
XDC11 dec11 presetb0 presetb1 preset2 presetb3 vdd vss sg13g2_nor4_1 ; code 11
XDS11 selb11 dec11 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI11 sel11 selb11 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN11 bus sel11 t11 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 11, 0.14 to 0.83 kOhm with its PMOS at ss
XTP11 bus selb11 t11 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 11
XDC12 dec12 preset0 preset1 presetb2 presetb3 vdd vss sg13g2_nor4_1 ; code 12
XDS12 selb12 dec12 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI12 sel12 selb12 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN12 bus sel12 t12 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 12, 0.14 to 0.83 kOhm with its PMOS at ss
XTP12 bus selb12 t12 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 12
XDC13 dec13 presetb0 preset1 presetb2 presetb3 vdd vss sg13g2_nor4_1 ; code 13
XDS13 selb13 dec13 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI13 sel13 selb13 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN13 bus sel13 t13 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 13, 0.14 to 0.83 kOhm with its PMOS at ss
XTP13 bus selb13 t13 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 13
XDC14 dec14 preset0 presetb1 presetb2 presetb3 vdd vss sg13g2_nor4_1 ; code 14
XDS14 selb14 dec14 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI14 sel14 selb14 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN14 bus sel14 t14 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 14, 0.14 to 0.83 kOhm with its PMOS at ss
XTP14 bus selb14 t14 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 14
XDC15 dec15 presetb0 presetb1 presetb2 presetb3 vdd vss sg13g2_nor4_1 ; code 15
XDS15 selb15 dec15 hold_on vdd vss sg13g2_nand2_1 ; gated by hold
XDI15 sel15 selb15 vdd vss sg13g2_inv_1 ; gate of the NMOS side
XTN15 bus sel15 t15 vss sg13_lv_nmos w=8u l=0.13u ng=2 ; code 15, 0.14 to 0.83 kOhm with its PMOS at ss
XTP15 bus selb15 t15 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; code 15

* preset bus onto vtrack while held, else parked on the copy of vtrack
* The bus's 16 tap gates leak 10 to 28 nA at ss, which the copy supplies, not vtrack.
XHN vtrack hold_on bus vss sg13_lv_nmos w=16u l=0.13u ng=4 ; preset switch, about 0.5 kOhm with XHP at vdd/2 at ss
XHP vtrack holdb_on bus bus sg13_lv_pmos w=8u l=0.13u ng=2 ; preset switch, well on the bus, 8 um for its junction's share of the copy's error
XPN bus holdb_on copy vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; park switch
XPP bus hold_on copy vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; park switch

* wire
Cw1 vtrack vss 20f
* wire
Cw2 bus vss 20f
* wire
Cw3 vctrl vss 2f
* wire
Cw4 vmid vss 2f
* wire
Cw5 copy vss 10f
.ends track
