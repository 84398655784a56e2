.subckt tx_qbranch A_P A_N Y_P Y_N HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(A_P)-v(A_N)))
xy x Y_P Y_N VDD VSS sb_cml
.ends tx_qbranch
