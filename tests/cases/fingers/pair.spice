* three fingers of one device drawn each way round, one finger of another, and a capacitor
.subckt pair d g s b
X0 d g s b sg13_lv_pmos ad=0.5p pd=3u as=0.8p ps=5u w=4u l=0.26u pre_layout=0
X1 s g d b sg13_lv_pmos ad=0.7p pd=4u as=0.5p ps=3u w=4u l=0.26u pre_layout=0
X2 d g s b sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=4u l=0.26u pre_layout=0
X3 d s s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2.025u l=0.3u pre_layout=0 rfmode=1
Cw0 d g 1.5e-16
.ends pair
