* clock inputs of the lanes that the lane deck does not build: an mcml_ckbuf's input pair, its tail
* and the tail's local gate filter
.subckt ckload A_P A_N VBN VDD VSS params: units=16
xinp VDD A_P st VSS sg13_lv_nmos w=12u l=0.13u ng=3
xinn VDD A_N st VSS sg13_lv_nmos w=12u l=0.13u ng=3
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m={units}
xrg VBN gt VSS rsil w=0.5u l=73u
xcg gt VSS cap_cmim w=14u l=14u
cwire_p A_P VSS 10f $ wire estimate, leaf stub
cwire_n A_N VSS 10f $ wire estimate, leaf stub
.ends ckload

* the two clock inputs of one lane on the CK625 or CK625r trees
.subckt ckload2 A_P A_N B_P B_N VBN VDD VSS params: units=16
xa A_P A_N VBN VDD VSS ckload units={units}
xb B_P B_N VBN VDD VSS ckload units={units}
.ends ckload2
