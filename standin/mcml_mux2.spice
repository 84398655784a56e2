.subckt mcml_mux2 D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N HALF VBN VDD VSS params: ckunits=16
xmaster1 D1_P D1_N CK_N CK_P m1_p m1_n VDD VSS sb_latch
xmaster2 D2_P D2_N CK_N CK_P m2_p m2_n VDD VSS sb_latch
xslave2 m2_p m2_n CK_P CK_N s2_p s2_n VDD VSS sb_latch
bsel x VSS v = 0.5*(1+tanh(20*(v(CK_P)-v(CK_N))))*tanh(20*(v(m1_p)-v(m1_n))) + 0.5*(1-tanh(20*(v(CK_P)-v(CK_N))))*tanh(20*(v(s2_p)-v(s2_n)))
xout x Y_P Y_N VDD VSS sb_cml
* the clock as the transistor cell's internal clock nodes, which the lane's margin measurement reads
bckp ckp VSS v = v(CK_P)
bckn ckn VSS v = v(CK_N)
.ends mcml_mux2
