.subckt mcml_div2 CK_P CK_N QA_P QA_N QB_P QB_N RST HALF VBN VDD VSS

* clock level shift, smaller than a 2:1 cell's for half its load; 8 units failed to divide at fast_hot
xckbuf CK_P CK_N ckp ckn HALF VBN VDD VSS mcml_ckbuf units=12

* latch pair, one inversion in the loop
xla QB_N QB_P ckp ckn QA_P QA_N HALF VBN VDD VSS mcml_latch
xlb QA_P QA_N ckn ckp QB_P QB_N HALF VBN VDD VSS mcml_latch

* reset tail gate filter
xrg VBN grst VSS rsil w=0.5u l=73u $ 1 kohm
xcg grst VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the gate when RST switches

* RST sinks extra current from QA_P and QB_P. It is 1.5 times the latch tail, so it wins
* over a latch that holds a one and leaves no metastable balance point.
xswa QA_P RST ra VSS sg13_lv_nmos w=4u l=0.13u $ small drop at 0.6 mA
xswb QB_P RST rb VSS sg13_lv_nmos w=4u l=0.13u $ small drop at 0.6 mA
xrsta ra grst VSS VSS sg13_lv_nmos w=4u l=0.5u m=12 $ twelve units against the latch's eight
xrstb rb grst VSS VSS sg13_lv_nmos w=4u l=0.5u m=12 $ twelve units against the latch's eight

.ends mcml_div2
