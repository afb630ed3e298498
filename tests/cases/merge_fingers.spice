* three fingers of one device, the middle one turned, and a lone device
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.5u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=4u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 a b vdd vdd sg13_lv_pmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
Cw0 a b 1e-15
.ends cell
