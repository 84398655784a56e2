.subckt ser8to4 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB O0_P O0_N O1_P O1_N O2_P O2_N O3_P O3_N VDD VSS
x0 D0 D4 CK CKB O0_P O0_N VDD VSS sb_ser2
x1 D1 D5 CK CKB O1_P O1_N VDD VSS sb_ser2
x2 D2 D6 CK CKB O2_P O2_N VDD VSS sb_ser2
x3 D3 D7 CK CKB O3_P O3_N VDD VSS sb_ser2
.ends ser8to4

* first half of the word (CK high) carries the early bit, the late one is held through CK low
.subckt sb_ser2 EARLY LATE CK CKB O_P O_N VDD VSS
vhalf mid VSS 0.6
xhold LATE mid CK CKB h_p h_n VDD VSS sb_latch
bsel x VSS v = 0.5*(1+tanh(20*(v(CK)-v(CKB))))*tanh(20*(v(EARLY)-0.6)) + 0.5*(1-tanh(20*(v(CK)-v(CKB))))*tanh(20*(v(h_p)-v(h_n)))
bo_p op VSS v = v(VDD)*(0.5 + 0.5*v(x))
bo_n on VSS v = v(VDD)*(0.5 - 0.5*v(x))
rop op O_P 1k
ron on O_N 1k
cop O_P VSS 15f
con O_N VSS 15f
.ends sb_ser2
