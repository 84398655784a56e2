.subckt bias IREF EN VBN IB VDD VSS
rref VDD IREF 11k
vbn vbn0 VSS 0.5
rbn vbn0 VBN 1k
iib IB VSS 20u
.ends bias
