.subckt cml2cmos A_P A_N Y YB EN VDD VSS
x1 A_P A_N Y YB VDD VSS sb_rail
.ends cml2cmos
