* the schematic of pieces.spice, the pair as drawn in two pieces
.subckt pieces vss g x vc a b
XP1 vss g x x sg13_lv_pmos w=12u l=0.26u ng=3 ; first piece
XP2 vss g x x sg13_lv_pmos w=12u l=0.26u
+ ng=3
XC g x cap_cmim w=15.7u l=15.7u
XVA vc a vc vss sg13_lv_nmos w=4.054u l=0.3u ng=2 rfmode=1
XVB vc b vc vss sg13_lv_nmos w=8.108u l=0.3u ng=4 rfmode=1
.ends pieces
