* Tank to CMOS clock buffer, ck from the g_p chain and ckb from the g_n chain
* Each input inverter is biased at its own threshold by its feedback resistor, so the tank's level does not matter.
.subckt vco_buf vdd vss g_p g_n ck ckb
* Each input divides the tank swing by about 0.6, so the inverters stay inside the rating during overshoot.
XCP g_p xp cap_cmim w=4.47u l=4.47u ; 30 fF
XCN g_n xn cap_cmim w=4.47u l=4.47u ; as XCP
XCSP xp vss cap_cmim w=2.83u l=2.83u ; 12 fF, with the inverter's 6 fF and CwXP's 3 fF
XCSN xn vss cap_cmim w=2.83u l=2.83u ; as XCSP
XRP xp yp vss rppd w=0.5u l=38u b=0 ; 20 kOhm, corner near 150 MHz
XRN xn yn vss rppd w=0.5u l=38u b=0 ; as XRP
XN1P yp xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small, 6 fF of input, light on the tank
XP1P yp xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice XN1P, threshold near mid-rail
XN1N yn xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XN1P
XP1N yn xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XP1P
* At ss and -40 C the two thresholds add up to about the supply, so an inverter biased at its own threshold
* loses gain at 3.1 GHz. Three NMOS stages with resistor loads, biased by a mirror, give the gain instead.
XRB vdd vb vss rppd w=0.5u l=17.5u b=0 ; 9 kOhm, about 53 uA at tt, twice the current for the gain the wires take
XNB vb vb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the stages' mirror
* Six inversions a side, so ck is taken from the g_p side.
XC2P yp a2p cap_cmim w=3.16u l=3.16u ; 15 fF, three times XN2P's gate
XRB2P vb a2p vss rppd w=0.5u l=76u b=0 ; 40 kOhm, corner near 200 MHz
XN2P y2p a2p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; small, light on the input inverter
XRL2P vdd y2p vss rppd w=0.5u l=10u b=0 ; 5.2 kOhm, 0.6 V drop at tt, XN2P still saturated
XC3P y2p a3p cap_cmim w=4.47u l=4.47u ; 30 fF
XRB3P vb a3p vss rppd w=0.5u l=76u b=0 ; as XRB2P
XN3P y3p a3p vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; twice XN2P
XRL3P vdd y3p vss rppd w=0.5u l=5u b=0 ; half XRL2P
XC4P y3p a4p cap_cmim w=5.47u l=5.47u ; 45 fF
XRB4P vb a4p vss rppd w=0.5u l=76u b=0 ; as XRB2P
XN4P y4p a4p vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; three times XN2P, drives XN5P and XP5P
XRL4P vdd y4p vss rppd w=0.5u l=3.33u b=0 ; a third of XRL2P
XC5P y4p a5p cap_cmim w=7.74u l=7.74u ; 90 fF, four times XN5P and XP5P
XR5P a5p y5p vss rppd w=0.5u l=38u b=0 ; 20 kOhm, biases XN5P and XP5P at their threshold
XN5P y5p a5p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; the swing here is large, so an inverter switches
XP5P y5p a5p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; twice XN5P
XN6P ck y5p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; drives 40 fF of MMD cell and wire to the rails at 3.1 GHz at ss
XP6P ck y5p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; twice XN6P
XC2N yn a2n cap_cmim w=3.16u l=3.16u ; as XC2P
XRB2N vb a2n vss rppd w=0.5u l=76u b=0 ; as XRB2P
XN2N y2n a2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XN2P
XRL2N vdd y2n vss rppd w=0.5u l=10u b=0 ; as XRL2P
XC3N y2n a3n cap_cmim w=4.47u l=4.47u ; as XC3P
XRB3N vb a3n vss rppd w=0.5u l=76u b=0 ; as XRB2P
XN3N y3n a3n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as XN3P
XRL3N vdd y3n vss rppd w=0.5u l=5u b=0 ; as XRL3P
XC4N y3n a4n cap_cmim w=5.47u l=5.47u ; as XC4P
XRB4N vb a4n vss rppd w=0.5u l=76u b=0 ; as XRB2P
XN4N y4n a4n vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; as XN4P
XRL4N vdd y4n vss rppd w=0.5u l=3.33u b=0 ; as XRL4P
XC5N y4n a5n cap_cmim w=7.74u l=7.74u ; as XC5P
XR5N a5n y5n vss rppd w=0.5u l=38u b=0 ; as XR5P
XN5N y5n a5n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; as XN5P
XP5N y5n a5n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; as XP5P
XN6N ckb y5n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XN6P, div2's input
XP6N ckb y5n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as XP6P
* Wires at 0.17 fF/um, the kit's Metal2 routing estimate, 2 fF for a local net of about 12 um. The two chains lie
* in mirrored rows beside the tank, each inverter at the middle of its straight feedback resistor, and the bias
* resistors run across to vb between the rows. The route of ck and ckb to the dividers belongs to the parent.
CwXP xp vss 3f ; half of XRP's 38 um, XCP and XCSP
CwP yp vss 3f ; other half of XRP, XC2P
CwA2P a2p vss 2f ; local
CwY2P y2p vss 2f ; local
CwA3P a3p vss 2f ; local
CwY3P y3p vss 2f ; local
CwA4P a4p vss 2f ; local
CwY4P y4p vss 3f ; to XC5P's larger plate
CwA5P a5p vss 3f ; half of XR5P's 38 um, XC5P
CwY5P y5p vss 4f ; other half of XR5P, the driver's four gates
CwXN xn vss 3f ; as CwXP
CwN yn vss 3f ; as CwP
CwA2N a2n vss 2f ; as CwA2P
CwY2N y2n vss 2f ; as CwY2P
CwA3N a3n vss 2f ; as CwA3P
CwY3N y3n vss 2f ; as CwY3P
CwA4N a4n vss 2f ; as CwA4P
CwY4N y4n vss 3f ; as CwY4P
CwA5N a5n vss 3f ; as CwA5P
CwY5N y5n vss 4f ; as CwY5P
CwB vb vss 10f ; 60 um spine to the eight bias resistors
.ends vco_buf
