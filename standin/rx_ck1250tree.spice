.subckt rx_ck1250tree CK_P CK_N L0_P L0_N L1_P L1_N L2_P L2_N L3_P L3_N L4_P L4_N L5_P L5_N L6_P L6_N L7_P L7_N DIV_P DIV_N HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(CK_P)-v(CK_N)))
xl0 x L0_P L0_N VDD VSS sb_cml
xl1 x L1_P L1_N VDD VSS sb_cml
xl2 x L2_P L2_N VDD VSS sb_cml
xl3 x L3_P L3_N VDD VSS sb_cml
xl4 x L4_P L4_N VDD VSS sb_cml
xl5 x L5_P L5_N VDD VSS sb_cml
xl6 x L6_P L6_N VDD VSS sb_cml
xl7 x L7_P L7_N VDD VSS sb_cml
xldiv x DIV_P DIV_N VDD VSS sb_cml
.ends rx_ck1250tree
