.subckt tx_ck625tree CK_P CK_N L0A_P L0A_N L0B_P L0B_N L1A_P L1A_N L1B_P L1B_N L2A_P L2A_N L2B_P L2B_N L3A_P L3A_N L3B_P L3B_N L4A_P L4A_N L4B_P L4B_N L5A_P L5A_N L5B_P L5B_N L6A_P L6A_N L6B_P L6B_N L7A_P L7A_N L7B_P L7B_N DIV_P DIV_N HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(CK_P)-v(CK_N)))
xl0A x L0A_P L0A_N VDD VSS sb_cml
xl0B x L0B_P L0B_N VDD VSS sb_cml
xl1A x L1A_P L1A_N VDD VSS sb_cml
xl1B x L1B_P L1B_N VDD VSS sb_cml
xl2A x L2A_P L2A_N VDD VSS sb_cml
xl2B x L2B_P L2B_N VDD VSS sb_cml
xl3A x L3A_P L3A_N VDD VSS sb_cml
xl3B x L3B_P L3B_N VDD VSS sb_cml
xl4A x L4A_P L4A_N VDD VSS sb_cml
xl4B x L4B_P L4B_N VDD VSS sb_cml
xl5A x L5A_P L5A_N VDD VSS sb_cml
xl5B x L5B_P L5B_N VDD VSS sb_cml
xl6A x L6A_P L6A_N VDD VSS sb_cml
xl6B x L6B_P L6B_N VDD VSS sb_cml
xl7A x L7A_P L7A_N VDD VSS sb_cml
xl7B x L7B_P L7B_N VDD VSS sb_cml
xw x DIV_P DIV_N VDD VSS sb_cml
.ends tx_ck625tree
