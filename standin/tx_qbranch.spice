.subckt tx_qbranch CK_P CK_N REP_P REP_N HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(CK_P)-v(CK_N)))
xy x REP_P REP_N VDD VSS sb_cml
.ends tx_qbranch
