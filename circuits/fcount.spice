* Fine counter, a four-stage TSPC Johnson counter on div2's output with one bit changing an edge
* Each stage is a TSPC flip-flop of four inverting stages, a p-latch then an n-latch, with no precharged node, so an
* output that keeps its level does not glitch at the clock edge while the logic samples it.
* Stage 2 takes s1 and (s0 or s2), which sends every one of the eight other states into the count within five edges.
* Clocked devices sit next to the stage outputs, so a shared middle node charges only while the output is driven.
* q0..q3 are the inverted stage outputs, which run through the same eight states.
* While en is low the clock rests low and every stage is held at s = 0 (q = 1111), so that no node floats. A slave
* node left floating through a long hold drifts to mid-rail, where it draws a crowbar current and can flip the state.
.subckt fcount vdd vss en ck q0 q1 q2 q3
* clock gate, the only load on div2's q
XG1 ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; with XG3 and the wire 6.3 fF on div2's q at tt
XG2 ckn en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; holds ckn high while disabled
XG3 ckn ck g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the least that drives XG5, ckn falls 60 ps after ck at ss
XG4 g1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XG3, en next to the rail so a held-off gate takes no charge
* clock to the four stages, low while disabled
XG5 cg ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 16 clocked gates and wire, 20 to 80 % in under 60 ps at ss
XG6 cg ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XG5
* hold while disabled
XH1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; drives the hold devices
XH2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XH1
* wire
Cwck ck vss 3f
* wire
Cwcg cg vss 4f

* stage 0, s0+ = not s3
XA1 xa cg a1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; master, x follows d while cg is low, settles in half a cycle
XA2 a1 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XA3 xa d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA1
XA4 za cg a2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; master second stage, as XA1
XA5 a2 xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XA6 za xa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA4
XA7 wa za vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; slave, evaluates on the rising edge
XA8 wa cg a3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XA9 a3 za vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XA10 s0 wa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; stage output, next stage, stage 2 and the output inverter
XA11 s0 cg a4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XA12 a4 wa vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XA13 wa en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds w high while disabled, off while counting
XA14 s0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds s low while disabled, as XA13

* stage 1, s1+ = s0
XB1 xb cg b1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XB2 b1 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XB3 xb s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA1
XB4 zb cg b2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XB5 b2 xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XB6 zb xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA4
XB7 wb zb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as XA7
XB8 wb cg b3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XB9 b3 zb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XB10 s1 wb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; as XA10
XB11 s1 cg b4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XB12 b4 wb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XB13 wb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as XA13
XB14 s1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA14

* stage 2, s2+ = s1 and (s0 or s2), the same as s1 in the eight states
XC1 xc cg c1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XC2 c1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; the branch that works in the eight states
XC3 c1 s0 c5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; correction branch, needed only out of the eight
XC4 c5 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XC3
XC5 xc s1 c6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair, twice XA3
XC6 c6 s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as XC5
XC7 c6 s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as XC5
XC8 zc cg c2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XC9 c2 xc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XC10 zc xc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA4
XC11 wc zc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as XA7
XC12 wc cg c3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XC13 c3 zc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XC14 s2 wc vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; as XA10
XC15 s2 cg c4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XC16 c4 wc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XC17 wc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as XA13
XC18 s2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA14

* stage 3, s3+ = s2
XD1 xd cg e1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XD2 e1 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA1
XD3 xd s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA1
XD4 zd cg e2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XD5 e2 xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XA4
XD6 zd xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA4
XD7 wd zd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as XA7
XD8 wd cg e3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XD9 e3 zd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XA7
XD10 s3 wd vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; as XA10
XD11 s3 cg e4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XD12 e4 wd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as XA10
XD13 wd en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as XA13
XD14 s3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XA14

* feedback, kept apart from the output wire
XF1 d0 s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; one master input, settles within the cycle
XF2 d0 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XF1

* outputs to the logic's flip-flops, static while the clock is held
XO1 q0 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wire and one kit flip-flop input, about 12 fF
XO2 q0 s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XO1
XO3 q1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XO1
XO4 q1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XO1
XO5 q2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XO1
XO6 q2 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XO1
XO7 q3 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XO1
XO8 q3 s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XO1
* wire
Cwq0 q0 vss 10f
* wire
Cwq1 q1 vss 10f
* wire
Cwq2 q2 vss 10f
* wire
Cwq3 q3 vss 10f
.ends
