* A made-up extraction in the form that signoff extract writes, for tests/test_merge_fingers.py
.subckt pair a b g vdd vss
X0 a g t vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=5u l=2u pre_layout=0
X1 t g a vss sg13_lv_nmos ad=0.5p pd=5u as=0.2p ps=2u w=5u l=2u pre_layout=0
X2 a g t vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=5u l=2u pre_layout=0
X3 b g t vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=5u l=1u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.19n pd=1.3m as=0.19n ps=1.3m w=9u l=1u pre_layout=0
X5 t t t vss sg13_lv_nmos ad=0.2p pd=2u as=0 ps=0 w=5u l=2u pre_layout=0
X6 vdd b vdd vdd sg13_lv_pmos ad=0.4p pd=4u as=0.4p ps=4u w=2u l=0.3u pre_layout=0
Cw0 a b 1.5e-15
Cw1 a vss 2.25e-15
.ends pair
