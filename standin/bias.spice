.subckt bias IREF EN HALF VBN IB VDD VSS
rref VDD IREF 11k
bvbn vbn0 VSS v = v(EN) > 0.6 ? (v(HALF) > 0.6 ? 0.45 : 0.5) : 0
rbn vbn0 VBN 1k
iib IB VSS 20u
.ends bias
