* two pieces of three fingers on the same terminals drawn each way round, two varactors of 2 and 4 fingers on one
* control net with all of its remaining diffusion on one finger, wire capacitors and a MIM
.subckt pieces vss g x vc a b
X0 vss g x x sg13_lv_pmos ad=0.76p pd=4.38u as=1.5p ps=9u w=4u l=0.26u pre_layout=0
X1 x g vss x sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X2 vss g x x sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X3 vss g x x sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.26u pre_layout=0
X4 x g vss x sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X5 vss g x x sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X6 vc a vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=10p ps=40u w=2.025u l=0.3u pre_layout=0 rfmode=1
X7 vc a vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2.025u l=0.3u pre_layout=0 rfmode=1
X8 vc b vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2.025u l=0.3u pre_layout=0 rfmode=1
X9 vc b vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2.025u l=0.3u pre_layout=0 rfmode=1
X10 vc b vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2.025u l=0.3u pre_layout=0 rfmode=1
X11 vc b vc vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2.025u l=0.3u pre_layout=0 rfmode=1
Cw0 g x 9.68e-15
X12 g x cap_cmim l=15.7u w=15.7u
Cw1 vc a 1.5e-16
.ends pieces
