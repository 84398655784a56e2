.subckt cml_predrv A_P A_N Y_P Y_N HALF BAL VBN VDD VSS
bx x VSS v = tanh(20*(v(A_P)-v(A_N)))*(v(BAL) < 0.6 ? 1 : 0)
xout x Y_P Y_N VDD VSS sb_cml
.ends cml_predrv
