* three fingers of one pair, one of them flipped, beside wiring
.subckt pair A B G VDD VSS
X0 A G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=6u w=4u l=0.13u pre_layout=0
X2 A G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 A net_3_1 VSS rsil l=17.17u w=0.5u
X4 G VSS cap_cmim l=14u w=14u
Cw0 A B 2.6195e-16
Cw1 S VSS 1.106e-16
Rfloat0 net_3_1 0 1e15
.ends pair
