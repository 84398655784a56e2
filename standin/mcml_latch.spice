.subckt mcml_latch D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD VSS params: units=8
x1 D_P D_N CK_P CK_N Q_P Q_N VDD VSS sb_latch
.ends mcml_latch
