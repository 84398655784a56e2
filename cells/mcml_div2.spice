.subckt mcml_div2 CK_P CK_N QA_P QA_N QB_P QB_N RST EN HALF VBN VDD VSS

* clock level shift
xckbuf CK_P CK_N ckp ckn EN HALF VBN VDD VSS mcml_ckbuf

* latch pair, one inversion in the loop
xla QB_N QB_P ckp ckn QA_P QA_N EN HALF VBN VDD VSS mcml_latch
xlb QA_P QA_N ckn ckp QB_P QB_N EN HALF VBN VDD VSS mcml_latch

* reset current enable
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ static logic
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static logic
xgn grst EN VBN VSS sg13_lv_nmos w=1u l=0.13u $ passes a static gate line
xgp grst enb VBN VDD sg13_lv_pmos w=1u l=0.13u $ passes a static gate line
xgoff grst enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulls a static gate line

* RST sinks extra current from QA_P and QB_P. It is 1.5 times the latch tail, so it wins
* over a latch that holds a one and leaves no metastable balance point.
xswa QA_P RST ra VSS sg13_lv_nmos w=4u l=0.13u $ small drop at 0.6 mA
xswb QB_P RST rb VSS sg13_lv_nmos w=4u l=0.13u $ small drop at 0.6 mA
xrsta ra grst VSS VSS sg13_lv_nmos w=4u l=0.5u m=12 $ twelve units against the latch's eight
xrstb rb grst VSS VSS sg13_lv_nmos w=4u l=0.5u m=12 $ twelve units against the latch's eight

.ends mcml_div2
