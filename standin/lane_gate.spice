.subckt lane_gate VBNI EN VBN VSS
bgate VBN VSS i = (v(VBN) - (v(EN) > 0.6 ? v(VBNI) : 0))/1k
.ends lane_gate
