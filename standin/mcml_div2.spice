.subckt mcml_div2 CK_P CK_N QA_P QA_N QB_P QB_N RST HALF VBN VDD VSS
bda da VSS v = v(RST) > 0.6 ? -1 : tanh(20*(v(QB_N)-v(QB_P)))
xda da da_p da_n VDD VSS sb_cml
xa da_p da_n CK_P CK_N QA_P QA_N VDD VSS sb_latch
xb QA_P QA_N CK_N CK_P QB_P QB_N VDD VSS sb_latch
.ends mcml_div2
