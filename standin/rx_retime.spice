.subckt rx_retime D2B D3B CK CKB Q2 Q3 VDD VSS
vhalf mid VSS 0.6
xlow mid D2B CKB CK low_p low_n VDD VSS sb_latch
xhigh mid D3B CK CKB high_p high_n VDD VSS sb_latch
xr2 low_p low_n Q2 q2b VDD VSS sb_rail
xr3 high_p high_n Q3 q3b VDD VSS sb_rail
.ends rx_retime
