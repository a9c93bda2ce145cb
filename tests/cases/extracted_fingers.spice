* fingers, extracted by Magic
.subckt pair d1 d2 g s vdd
X0 d1 g s s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 s g d1 s sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 d1 g s s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0 m=2
X3 d2 g s s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 d1 g s s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=2.5u l=1u pre_layout=0
X5 vdd g d2 vdd sg13_hv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.4u pre_layout=0
X6 d2 g vdd vdd sg13_hv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.4u pre_layout=0
X7 d1 g s s npn13g2 nx=1
X8 d1 g s s npn13g2 nx=1
Cw0 d1 s 1.2e-16
Cw1 net_12_3 s 5.2e-16
Rfloat0 net_12_3 0 1e15
.ends pair
.subckt other d1 g s
X9 d1 g s s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
.ends other
