.subckt rx_retime D0 D1 D2 D3 CK CKB Q0 Q1 Q2 Q3 VDD VSS
vhalf mid VSS 0.6
* the local clock as the transistor cell's clk node, for the lane's margin measurement
bclk clk VSS v = v(CK)
xm0 D0 mid CKB CK m0_p m0_n VDD VSS sb_latch
xs0 m0_p m0_n CK CKB s0_p s0_n VDD VSS sb_latch
xm1 D1 mid CK CKB m1_p m1_n VDD VSS sb_latch
xs1 m1_p m1_n CKB CK s1_p s1_n VDD VSS sb_latch
xm2 D2 mid CKB CK m2_p m2_n VDD VSS sb_latch
xs2 m2_p m2_n CK CKB s2_p s2_n VDD VSS sb_latch
xm3 D3 mid CK CKB m3_p m3_n VDD VSS sb_latch
xs3 m3_p m3_n CKB CK s3_p s3_n VDD VSS sb_latch
xr0 s0_p s0_n Q0 q0b VDD VSS sb_rail
xr1 s1_p s1_n Q1 q1b VDD VSS sb_rail
xr2 s2_p s2_n Q2 q2b VDD VSS sb_rail
xr3 s3_p s3_n Q3 q3b VDD VSS sb_rail
.ends rx_retime
