* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
C0 a vss 1.5f
X2 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2u l=0.13u pre_layout=0
X4 b g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=3p pd=8u as=3p ps=8u w=5u l=1u pre_layout=0
X7 a b rhigh l=46u w=0.5u b=0
.ends cell
