.subckt rx_ck625tree QA_P QA_N QB_P QB_N LA0_P LA0_N LA1_P LA1_N LA2_P LA2_N LA3_P LA3_N LA4_P LA4_N LA5_P LA5_N LA6_P LA6_N LA7_P LA7_N LB0_P LB0_N LB1_P LB1_N LB2_P LB2_N LB3_P LB3_N LB4_P LB4_N LB5_P LB5_N LB6_P LB6_N LB7_P LB7_N DIV_P DIV_N EN VDD VSS
xa0 QA_P QA_N LA0_P LA0_N VDD VSS sb_rail
xa1 QA_P QA_N LA1_P LA1_N VDD VSS sb_rail
xa2 QA_P QA_N LA2_P LA2_N VDD VSS sb_rail
xa3 QA_P QA_N LA3_P LA3_N VDD VSS sb_rail
xa4 QA_P QA_N LA4_P LA4_N VDD VSS sb_rail
xa5 QA_P QA_N LA5_P LA5_N VDD VSS sb_rail
xa6 QA_P QA_N LA6_P LA6_N VDD VSS sb_rail
xa7 QA_P QA_N LA7_P LA7_N VDD VSS sb_rail
xb0 QB_P QB_N LB0_P LB0_N VDD VSS sb_rail
xb1 QB_P QB_N LB1_P LB1_N VDD VSS sb_rail
xb2 QB_P QB_N LB2_P LB2_N VDD VSS sb_rail
xb3 QB_P QB_N LB3_P LB3_N VDD VSS sb_rail
xb4 QB_P QB_N LB4_P LB4_N VDD VSS sb_rail
xb5 QB_P QB_N LB5_P LB5_N VDD VSS sb_rail
xb6 QB_P QB_N LB6_P LB6_N VDD VSS sb_rail
xb7 QB_P QB_N LB7_P LB7_N VDD VSS sb_rail
xw QA_P QA_N DIV_P DIV_N VDD VSS sb_rail
.ends rx_ck625tree
