* three fingers of one device, one of another, two capacitors
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=50f pd=1u as=50f ps=1u w=0.5u l=0.13u pre_layout=0
C0 a vss 1.5e-15
C1 g vss 2e-15
.ends pair
