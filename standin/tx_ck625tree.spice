.subckt tx_ck625tree A_P A_N L0A_P L0A_N L0B_P L0B_N L1A_P L1A_N L1B_P L1B_N L2A_P L2A_N L2B_P L2B_N L3A_P L3A_N L3B_P L3B_N L4A_P L4A_N L4B_P L4B_N L5A_P L5A_N L5B_P L5B_N L6A_P L6A_N L6B_P L6B_N L7A_P L7A_N L7B_P L7B_N W_P W_N EN VDD VSS
xl0A A_P A_N L0A_P L0A_N VDD VSS sb_rail
xl0B A_P A_N L0B_P L0B_N VDD VSS sb_rail
xl1A A_P A_N L1A_P L1A_N VDD VSS sb_rail
xl1B A_P A_N L1B_P L1B_N VDD VSS sb_rail
xl2A A_P A_N L2A_P L2A_N VDD VSS sb_rail
xl2B A_P A_N L2B_P L2B_N VDD VSS sb_rail
xl3A A_P A_N L3A_P L3A_N VDD VSS sb_rail
xl3B A_P A_N L3B_P L3B_N VDD VSS sb_rail
xl4A A_P A_N L4A_P L4A_N VDD VSS sb_rail
xl4B A_P A_N L4B_P L4B_N VDD VSS sb_rail
xl5A A_P A_N L5A_P L5A_N VDD VSS sb_rail
xl5B A_P A_N L5B_P L5B_N VDD VSS sb_rail
xl6A A_P A_N L6A_P L6A_N VDD VSS sb_rail
xl6B A_P A_N L6B_P L6B_N VDD VSS sb_rail
xl7A A_P A_N L7A_P L7A_N VDD VSS sb_rail
xl7B A_P A_N L7B_P L7B_N VDD VSS sb_rail
xw A_P A_N W_P W_N VDD VSS sb_rail
.ends tx_ck625tree
