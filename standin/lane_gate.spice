.subckt lane_gate VBNI EN VBN VDD VSS
bgate VBN VSS i = (v(VBN) - (v(EN) > 0.6 ? v(VBNI) : 0))/1k
.ends lane_gate
