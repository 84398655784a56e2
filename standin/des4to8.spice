.subckt des4to8 A0 A1 A2 A3 CK CKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
x0 A0 CK CKB Q0 Q4 VDD VSS sb_des2
x1 A1 CK CKB Q1 Q5 VDD VSS sb_des2
x2 A2 CK CKB Q2 Q6 VDD VSS sb_des2
x3 A3 CK CKB Q3 Q7 VDD VSS sb_des2
* the sampling phases as the transistor cell's phase nodes, for the lane's margin measurement
bphase phase_high VSS v = v(CK)
bphase_low phase_low VSS v = v(CKB)
.ends des4to8

* the bit taken at CK falling and the one at CK rising, both out at CK rising
.subckt sb_des2 A CK CKB EARLY LATE VDD VSS
vhalf mid VSS 0.6
xearly A mid CK CKB e_p e_n VDD VSS sb_latch
xm1 e_p e_n CKB CK m1_p m1_n VDD VSS sb_latch
xs1 m1_p m1_n CK CKB s1_p s1_n VDD VSS sb_latch
xm2 A mid CKB CK m2_p m2_n VDD VSS sb_latch
xs2 m2_p m2_n CK CKB s2_p s2_n VDD VSS sb_latch
xr1 s1_p s1_n EARLY early_b VDD VSS sb_rail
xr2 s2_p s2_n LATE late_b VDD VSS sb_rail
.ends sb_des2
