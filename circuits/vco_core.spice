* Differential PMOS Colpitts core with 4-bit capacitor bank
* Topology of "Differential Colpitts VCO for low phase noise at sub-1 V supply voltage", section II.
* Junction areas and perimeters of every MOS come from w and ng in the model (z1 = 0.34 um end diffusion).
.subckt vco_core vdd vss g_p g_n s_p s_n vctrl vbias band0 band1 band2 band3

* pair, 2.5 mA a side at vbias 0.6 V, gm 23 mS is 2.5 times the start-up need; twice lmin for flicker
XM1 vss g_p s_p s_p sg13_lv_pmos w=400u l=0.26u ng=100
XM2 vss g_n s_n s_n sg13_lv_pmos w=400u l=0.26u ng=100

* gate to source feedback, 1.1 pF beside 0.45 pF of Cgs
XC1P g_p s_p cap_cmim w=27u l=27u
XC1N g_n s_n cap_cmim w=27u l=27u
* source to ground, fixed part of the second feedback capacitor, with the varactor twice C1 keeps the source swing at a third
XC2P s_p vss cap_cmim w=44u l=44u
XC2N s_n vss cap_cmim w=44u l=44u
* varactors, raising vctrl lowers C; 0.3 um length keeps Q near 30
XV1P vctrl s_p vctrl vss sg13_lv_nmos w=120u l=0.3u ng=60 rfmode=1
XV1N vctrl s_n vctrl vss sg13_lv_nmos w=120u l=0.3u ng=60 rfmode=1

* bank, bit k is two MIM of 41 fF times 2^k in series with its switch
XB0P g_p a0 cap_cmim w=5.2u l=5.2u
XB0N g_n b0 cap_cmim w=5.2u l=5.2u
* switch Ron about 90 ohm keeps the bit's Q near 30
XS0 a0 band0 b0 vss sg13_lv_nmos w=8u l=0.13u ng=4
XB1P g_p a1 cap_cmim w=7.3u l=7.3u
XB1N g_n b1 cap_cmim w=7.3u l=7.3u
XS1 a1 band1 b1 vss sg13_lv_nmos w=16u l=0.13u ng=8
XB2P g_p a2 cap_cmim w=10.3u l=10.3u
XB2N g_n b2 cap_cmim w=10.3u l=10.3u
XS2 a2 band2 b2 vss sg13_lv_nmos w=32u l=0.13u ng=16
XB3P g_p a3 cap_cmim w=14.6u l=14.6u
XB3N g_n b3 cap_cmim w=14.6u l=14.6u
XS3 a3 band3 b3 vss sg13_lv_nmos w=64u l=0.13u ng=32

* switch bias, at vss when on and at vdd/2 when off so an off switch stays inside its rating
* minimum inverters, they only drive the dividers
XI0P bandb0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI0N bandb0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P bandb1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N bandb1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P bandb2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N bandb2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P bandb3 band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N bandb3 band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 80 kOhm halves, 7.5 uA while off
XRD0T bandb0 m0 vss rppd w=0.5u l=154u b=0
XRD0B m0 vss vss rppd w=0.5u l=154u b=0
XRD1T bandb1 m1 vss rppd w=0.5u l=154u b=0
XRD1B m1 vss vss rppd w=0.5u l=154u b=0
XRD2T bandb2 m2 vss rppd w=0.5u l=154u b=0
XRD2B m2 vss vss rppd w=0.5u l=154u b=0
XRD3T bandb3 m3 vss rppd w=0.5u l=154u b=0
XRD3B m3 vss vss rppd w=0.5u l=154u b=0
* 40 kOhm feeds, large beside the bit's reactance so they load the tank little
XRA0 a0 m0 vss rppd w=0.5u l=77u b=0
XRB0 b0 m0 vss rppd w=0.5u l=77u b=0
XRA1 a1 m1 vss rppd w=0.5u l=77u b=0
XRB1 b1 m1 vss rppd w=0.5u l=77u b=0
XRA2 a2 m2 vss rppd w=0.5u l=77u b=0
XRB2 b2 m2 vss rppd w=0.5u l=77u b=0
XRA3 a3 m3 vss rppd w=0.5u l=77u b=0
XRB3 b3 m3 vss rppd w=0.5u l=77u b=0

* wire
CwGP g_p vss 10f
* wire
CwGN g_n vss 10f
* wire
CwSP s_p vss 10f
* wire
CwSN s_n vss 10f
.ends vco_core
