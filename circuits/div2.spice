* TSPC divide-by-2 with balanced phases
.subckt div2 vdd vss ck q qb
* input latch, open while ck is low
XM1 n1 s3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series pair charges x within half a 3.6 GHz cycle at ss
XM2 x ck n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as XM1
XM3 x s3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ; small load on s3
* precharged stage
XM4 y ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; precharges y within half a cycle
XM5 y x n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fast evaluate, s3 rises one stage after the clock
XM6 n2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as XM5
* output stage, held while ck is low
XM7 s3 y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; strong rise, trims the rise and fall delays toward each other
XM8 s3 ck n3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; falls straight from the clock
XM9 n3 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XM8
* buffer, keeps the splitter off the dynamic node
XM10 a s3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; weak rise delays the early edge of s3, duty cycle within 1 % at tt
XM11 a s3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XM10
* phase splitter, pass gate matched to the inverter
XM12 b1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; inverter branch
XM13 b1 a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as XM12
XM14 b2 vss a vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; pass branch, same delay as XM12 and XM13
XM15 b2 vdd a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as XM14
XM16 b1 b2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; weak cross pair pulls the phases together
XM17 b1 b2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as XM16
XM18 b2 b1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; as XM16
XM19 b2 b1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as XM16
* outputs into the CML pair gates
XM20 q b2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; about 40 fF of pair gate and wire
XM21 q b2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XM20
XM22 qb b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as XM20
XM23 qb b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XM20
* wire
Cw1 q vss 5f
* wire
Cw2 qb vss 5f
.ends
