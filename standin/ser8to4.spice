.subckt ser8to4 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB O0_P O0_N O1_P O1_N O2_P O2_N O3_P O3_N VDD VSS
x0 D0 D4 CK CKB O0_P O0_N VDD VSS sb_ser2
x1 D1 D5 CK CKB O1_P O1_N VDD VSS sb_ser2
x2 D2 D6 CK CKB O2_P O2_N VDD VSS sb_ser2
x3 D3 D7 CK CKB O3_P O3_N VDD VSS sb_ser2
.ends ser8to4

* As in the cell, D0 to D3 are taken while CK is high and shown while it is low, and D4 to D7 are
* taken while CK is low and shown while it is high. Every clock here is CK against half the supply,
* because CKB leads CK and the outputs would then change before the word clock's edge.
.subckt sb_ser2 EARLY LATE CK CKB O_P O_N VDD VSS
bhalf mid VSS v = 0.5*v(VDD)
xfirst EARLY mid CK mid f_p f_n VDD VSS sb_latch
xsecond LATE mid mid CK s_p s_n VDD VSS sb_latch
bsel x VSS v = 0.5*(1-tanh(20*(v(CK)-v(mid))))*tanh(20*(v(f_p)-v(f_n))) + 0.5*(1+tanh(20*(v(CK)-v(mid))))*tanh(20*(v(s_p)-v(s_n)))
bo_p op VSS v = v(VDD)*(0.5 + 0.5*v(x))
bo_n on VSS v = v(VDD)*(0.5 - 0.5*v(x))
rop op O_P 1k
ron on O_N 1k
cop O_P VSS 15f
con O_N VSS 15f
.ends sb_ser2
