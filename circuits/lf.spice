* Third-order passive loop filter, held at vdd/2 or at 0.7 * vdd, and the source of vmid
.subckt lf vdd vss vctrl_cp vctrl hold shift vmid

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

* hold, vdd/2 or 0.7 * vdd with shift
* The divider holds C1 directly, so the level settles with C1 and the divider, not through R1.
XMHP holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the wide top switch
XMHN holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the wide top switch
XSM select_mid holdb shift vdd vss sg13g2_nor2_1 ; hold with shift low
XSMB select_midb select_mid vdd vss sg13g2_inv_1 ; gate of the PMOS side
XSS select_shift holdb shiftb vdd vss sg13g2_nor2_1 ; hold with shift high
XSSB select_shiftb select_shift vdd vss sg13g2_inv_1 ; gate of the PMOS side
XSI shiftb shift vdd vss sg13g2_inv_1 ; logic drive
XMTP top holdb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; about 30 Ohm, 1 mV off the 0.7 tap against 10 kOhm
* ten equal units of 1 kOhm in series, 2.5 and 2.1 kOhm at the taps, about 0.4 us with C1
XRU1 top u1 vss rppd w=2u l=7.7u b=0 ; unit
XRU2 u1 u2 vss rppd w=2u l=7.7u b=0 ; unit
XRU3 u2 tap70 vss rppd w=2u l=7.7u b=0 ; unit, third below top gives the 0.7 tap
XRU4 tap70 u4 vss rppd w=2u l=7.7u b=0 ; unit
XRU5 u4 mid vss rppd w=2u l=7.7u b=0 ; unit, fifth gives the middle
XRU6 mid u6 vss rppd w=2u l=7.7u b=0 ; unit
XRU7 u6 u7 vss rppd w=2u l=7.7u b=0 ; unit
XRU8 u7 u8 vss rppd w=2u l=7.7u b=0 ; unit
XRU9 u8 u9 vss rppd w=2u l=7.7u b=0 ; unit
XRU10 u9 bottom vss rppd w=2u l=7.7u b=0 ; unit
XMBN bottom hold vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; about 30 Ohm, matches XMTP so the middle stays at vdd/2
XMGN zero select_mid mid vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate, well under the divider's 2.5 kOhm
XMGP zero select_midb mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; transmission gate
XMSN zero select_shift tap70 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; transmission gate, weak at 0.84 V, the PMOS carries it
XMSP zero select_shiftb tap70 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; transmission gate

* vmid, always on
* The fine curve is steepest where the fine varactors' channel turns over, a threshold below their gates'
* level. A follower of one varactor finger, its body at vss like theirs, puts vmid a threshold below a fixed
* fraction of vdd and so follows that point over process, supply and temperature.
XRRT vdd replica_gate vss rppd w=0.5u l=98u b=0 ; 51 kOhm, the tap at 0.915 * vdd
XRRB replica_gate vss vss rppd w=0.5u l=1056u b=0 ; 549 kOhm, 2 uA through both
XMR vdd replica_gate replica vss sg13_lv_nmos w=2u l=0.3u ng=1 ; one finger of the varactor's width and length
* At 10 uA a finger the follower's Vgs falls with temperature as fast as the steepest point rises; at 1 uA
* it falls nearly twice as fast.
XRRS replica vss vss rppd w=0.5u l=119u b=0 ; 62 kOhm, 10 uA at 0.63 V
* 10 kHz, over 200 times below the loop's bandwidth; the load is a gate, so no current crosses the resistor
XRF replica vmid vss rppd w=0.5u l=3892u b=0 ; 2 MOhm
XCF vmid vss cap_cmim w=73u l=73u ; 8 pF

* wire
Cw1 vctrl_cp vss 5f
* wire
Cw2 vctrl vss 10f
.ends lf
