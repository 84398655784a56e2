.subckt mcml_div2 CK_P CK_N QA_P QA_N QB_P QB_N RST HALF VBN VDD VSS

* The 2:1 cell's latch with a stronger hold pair. With mcml_latch's the loop gain at fast_hot
* falls below one, and a divider that starts near balance settles there and stops dividing.
.subckt divider_latch D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD VSS

* loads
xrsp VDD midp VSS rsil w=0.5u l=108.4u $ 1493 ohm, bypassed unless HALF = 1, then the load is 2750 ohm
xrsn VDD midn VSS rsil w=0.5u l=108.4u $ same as xrsp
xrmp midp Q_P VSS rsil w=0.7u l=126.8u $ 1246 ohm as at 0.5 um, wide for the reset current (1.14 mA at fast)
xrmn midn Q_N VSS rsil w=0.7u l=126.8u $ same as xrmp
xbyp VDD HALF midp VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ about 120 ohm, small against the load at every corner
xbyn VDD HALF midn VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ same as xbyp

* data and hold pairs
xdp Q_N D_P sd VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ keeps the tail top near 0.2 V at the data crossing at slow_cold
xdn Q_P D_N sd VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ same as xdp
xhp Q_N Q_P sh VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ twice mcml_latch's, so a balanced QA grows in hold at fast_hot
xhn Q_P Q_N sh VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xhp

* clock pair
xcp sd CK_P tt VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ about 8 uA/um at the clock crossing, so the tail keeps 0.15 V at slow_cold
xcn sh CK_N tt VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ same as xcp

* tail, 8 units
xt tt gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=8 $ unit device, half current at HALF = 1 from the bias block

* The tail top drops 80 mV at each clock crossing, and the gate-drain capacitance pulls the
* tail gate with it. The local cap holds the gate, and the resistor keeps the kick off VBN.
xrg VBN gt VSS rsil w=0.5u l=73u $ 1 kohm, 0.6 ns with the cap and the tail gate
xcg gt VSS cap_cmim w=17u l=17u $ 0.43 pF, three times the tail gate, keeps 92 % of the tail at the clock crossing at slow_cold
.ends divider_latch

* clock level shift, smaller than a 2:1 cell's for half its load; 8 units failed to divide at fast_hot
xckbuf CK_P CK_N ckp ckn HALF VBN VDD VSS mcml_ckbuf units=12

* latch pair, one inversion in the loop
xla QB_N QB_P ckp ckn QA_P QA_N HALF VBN VDD VSS divider_latch
xlb QA_P QA_N ckn ckp QB_P QB_N HALF VBN VDD VSS divider_latch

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
