* Differential PMOS Colpitts core with 4-bit capacitor bank
* Topology of "Differential Colpitts VCO for low phase noise at sub-1 V supply voltage", section II.
* Junction areas and perimeters of every MOS come from w and ng in the model (z1 = 0.34 um end diffusion).
.subckt vco_core vdd vss g_p g_n s_p s_n vctrl vtrack vbias band0 band1 band2 band3

* pair, about 2.5 mA a side at 0.6 V gate swing with vbias near 0.45 V; twice lmin for flicker
* Each side is drawn as five 100 um pieces of 25 fingers, listed as drawn since the kit's model depends on ng.
XM1A vss g_p x_p x_p sg13_lv_pmos w=100u l=0.26u ng=25
XM1B vss g_p x_p x_p sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM1C vss g_p x_p x_p sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM1D vss g_p x_p x_p sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM1E vss g_p x_p x_p sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM2A vss g_n x_n x_n sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM2B vss g_n x_n x_n sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM2C vss g_n x_n x_n sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM2D vss g_n x_n x_n sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A
XM2E vss g_n x_n x_n sg13_lv_pmos w=100u l=0.26u ng=25 ; as XM1A

* A source coil alone pins the source at vdd. The swing then grows until the gate falls a threshold below
* ground whatever vbias is. This resistor sets the current instead, so vbias controls the amplitude.
* 130 ohm drops about 0.3 V
XRDP s_p x_p vss rppd w=10u l=4.76u b=0
XRDN s_n x_n vss rppd w=10u l=4.76u b=0
* 2 pF bypass, 27 ohm at 3 GHz beside 130 ohm
XCBP s_p x_p cap_cmim w=36.5u l=36.5u
XCBN s_n x_n cap_cmim w=36.5u l=36.5u

* gate to source feedback, 0.37 pF beside 0.75 pF of Cgs
XC1P g_p x_p cap_cmim w=15.7u l=15.7u
XC1N g_n x_n cap_cmim w=15.7u l=15.7u
* source to ground, 1.45 pF, with the varactors larger than C1, so the source swings well below the gate
XC2P x_p vss cap_cmim w=31.1u l=31.1u
XC2N x_n vss cap_cmim w=31.1u l=31.1u

* varactors, raising vctrl lowers C; 0.3 um length keeps Q near 20 in inversion
* One slice sits on the source and one on the coil side of the bypass, 0.3 V higher, so their slopes
* join over the vctrl window. The coil side swings no more than the source, which keeps its gate inside
* the rating. 75 um each gives 140 to 300 MHz/V at the lock point. A larger varactor makes C2 and
* with it the amplitude follow vctrl faster than the amplitude limit can correct.
XV1P vctrl x_p vctrl vss sg13_lv_nmos w=75u l=0.3u ng=37 rfmode=1
XV1N vctrl x_n vctrl vss sg13_lv_nmos w=75u l=0.3u ng=37 rfmode=1
XV2P vctrl s_p vctrl vss sg13_lv_nmos w=75u l=0.3u ng=37 rfmode=1
XV2N vctrl s_n vctrl vss sg13_lv_nmos w=75u l=0.3u ng=37 rfmode=1

* tracking slice between the gates through MIM, like a bank bit; raising vtrack lowers the frequency. Between the
* gates the slice leaves the Colpitts ratio as it was, and its gate on vtrack's side keeps the gate's depletion off
* the tank. It is drawn at a quarter of the size that the tracking reach needs, since the full slice lowers the bands
* by 6 to 8 % and delays start-up at ss past the amplitude limit's release.
XT1P g_p tp cap_cmim w=7.25u l=7.25u ; 0.08 pF, a quarter of the reach's MIM
XT1N g_n tn cap_cmim w=7.25u l=7.25u ; as XT1P
* The 0.3 um channel and 2 um fingers keep the slice's loss low; a 2 um channel had a series Q near 2 and held band
* 15 at ss below oscillation, and 4.4 um fingers delayed start-up at ss through their gate resistance.
XVTP tp vt tp vss sg13_lv_nmos w=33u l=0.3u ng=16 rfmode=1
XVTN tn vt tn vss sg13_lv_nmos w=33u l=0.3u ng=16 rfmode=1 ; as XVTP
XRVT vtrack vt vss rppd w=0.5u l=38.5u b=0 ; 20 kOhm, vt is the slice's differential ground
XRTP tp vlo vss rppd w=0.5u l=38.5u b=0 ; 20 kOhm, large beside the 0.08 pF MIM's 660 ohm at 3 GHz
XRTN tn vlo vss rppd w=0.5u l=38.5u b=0 ; as XRTP
* t swings about 0.6 V about vlo, near 0.25 vdd, so its junction is forward biased by 0.31 V at most, and the
* curve's steep part lies just above vtrack's centre, where the reach below must be the larger
XRL1 vdd vlo vss rppd w=0.5u l=38.5u b=0 ; 20 kOhm
XRL2 vlo vss vss rppd w=0.5u l=12.9u b=0 ; 6.7 kOhm, 45 uA through the divider

* centre tap
* The coils meet at vbias, and the series resistor damps the common mode, in which both halves swing in phase
* near 3.3 GHz. The capacitor is the amplitude loop's dominant pole and the resistor its zero near 28 MHz.
XRCT vbias ct vss rppd w=10u l=15.4u b=0 ; 400 ohm, over ten times the common-mode coil reactance
* 14 pF, crossover above 13 MHz at ss, as four MIM of 3.5 pF since the kit draws 8 pF at most
XCT1 ct vss cap_cmim w=48.3u l=48.3u
XCT2 ct vss cap_cmim w=48.3u l=48.3u
XCT3 ct vss cap_cmim w=48.3u l=48.3u
XCT4 ct vss cap_cmim w=48.3u l=48.3u

* bank, bit k is two MIM of 30 fF times 2^k about its switches, steps of about 30 MHz
XB0P g_p a0 cap_cmim w=4.47u l=4.47u
XB0N g_n b0 cap_cmim w=4.47u l=4.47u
XB1P g_p a1 cap_cmim w=6.32u l=6.32u
XB1N g_n b1 cap_cmim w=6.32u l=6.32u
XB2P g_p a2 cap_cmim w=8.94u l=8.94u
XB2N g_n b2 cap_cmim w=8.94u l=8.94u
XB3P g_p a3 cap_cmim w=12.65u l=12.65u
XB3N g_n b3 cap_cmim w=12.65u l=12.65u
* Each bit has two switches in series with their midpoint biased like the ends, so an off switch sees
* about half the differential swing across its drain and source.
XS0A a0 g0 c0 vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 75 ohm, the pair's 150 ohm keeps the LSB's Q above 20
XS0B c0 g0 b0 vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as XS0A
XS1A a1 g1 c1 vss sg13_lv_nmos w=32u l=0.13u ng=8 ; twice bit 0, Ron scales with the bit
XS1B c1 g1 b1 vss sg13_lv_nmos w=32u l=0.13u ng=8 ; as XS1A
XS2A a2 g2 c2 vss sg13_lv_nmos w=64u l=0.13u ng=16 ; twice bit 1
XS2B c2 g2 b2 vss sg13_lv_nmos w=64u l=0.13u ng=16 ; as XS2A
XS3A a3 g3 c3 vss sg13_lv_nmos w=128u l=0.13u ng=32 ; twice bit 2
XS3B c3 g3 b3 vss sg13_lv_nmos w=128u l=0.13u ng=32 ; as XS3A

* slow switch gates
* Each gate node holds about 1 pF behind 50 kOhm, a time constant of 50 ns, so a switch turns over in about
* 10 ns instead of the inverter's 50 ps.
XRG0 band0 g0 vss rppd w=0.5u l=96u b=0 ; 50 kOhm
XRG1 band1 g1 vss rppd w=0.5u l=96u b=0 ; as XRG0
XRG2 band2 g2 vss rppd w=0.5u l=96u b=0 ; as XRG0
XRG3 band3 g3 vss rppd w=0.5u l=96u b=0 ; as XRG0
XCG0 g0 vss cap_cmim w=25u l=25u ; 0.94 pF beside 60 fF of gates
XCG1 g1 vss cap_cmim w=24.2u l=24.2u ; 0.88 pF beside 120 fF
XCG2 g2 vss cap_cmim w=22.7u l=22.7u ; 0.77 pF beside 230 fF
XCG3 g3 vss cap_cmim w=19u l=19u ; 0.54 pF beside 460 fF

* switch bias, vss when on and vdd/2 when off, so an off switch stays inside its rating
* minimum inverters, they only drive the dividers
XI0P bandb0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI0N bandb0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P bandb1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N bandb1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P bandb2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N bandb2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P bandb3 band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N bandb3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 40 kohm halves, 15 uA a bit while off
XRD0T bandb0 m0 vss rppd w=0.5u l=77u b=0
XRD0B m0 vss vss rppd w=0.5u l=77u b=0
XRD1T bandb1 m1 vss rppd w=0.5u l=77u b=0
XRD1B m1 vss vss rppd w=0.5u l=77u b=0
XRD2T bandb2 m2 vss rppd w=0.5u l=77u b=0
XRD2B m2 vss vss rppd w=0.5u l=77u b=0
XRD3T bandb3 m3 vss rppd w=0.5u l=77u b=0
XRD3B m3 vss vss rppd w=0.5u l=77u b=0
* 20 kohm feeds, large beside the bit's reactance, with a time constant near 12 ns at the MSB
XRA0 a0 m0 vss rppd w=0.5u l=38.5u b=0
XRB0 b0 m0 vss rppd w=0.5u l=38.5u b=0
XRC0 c0 m0 vss rppd w=0.5u l=38.5u b=0
XRA1 a1 m1 vss rppd w=0.5u l=38.5u b=0
XRB1 b1 m1 vss rppd w=0.5u l=38.5u b=0
XRC1 c1 m1 vss rppd w=0.5u l=38.5u b=0
XRA2 a2 m2 vss rppd w=0.5u l=38.5u b=0
XRB2 b2 m2 vss rppd w=0.5u l=38.5u b=0
XRC2 c2 m2 vss rppd w=0.5u l=38.5u b=0
XRA3 a3 m3 vss rppd w=0.5u l=38.5u b=0
XRB3 b3 m3 vss rppd w=0.5u l=38.5u b=0
XRC3 c3 m3 vss rppd w=0.5u l=38.5u b=0

.ends vco_core
