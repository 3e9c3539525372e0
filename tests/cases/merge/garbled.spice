* a device line cut short
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u
X1 b g a
.ends pair
