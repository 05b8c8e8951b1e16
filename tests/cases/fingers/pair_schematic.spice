* the devices of pair.spice as the schematic lists them
.subckt pair d g s b
XP d g s b sg13_lv_pmos w=12u l=0.26u ng=3
XV d s s b sg13_lv_nmos w=2.025u l=0.3u ng=1 rfmode=1 ; one finger
.ends pair
