.subckt cml_driver A_P A_N PAD_P PAD_N EN HALF VBN VDD VSS
* enable logic
XMenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfullp1 FULLX ENB VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMfullp2 FULL HALF FULLX VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMfulln1 FULL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfulln2 FULL HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfbp FULLB FULL VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMfbn FULLB FULL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* tail gate switches
XMg1n VBN EN TAIL1 VSS sg13_lv_nmos w=4u l=0.13u $ settles the tail gates and decoupling in a few ns
XMg1p VBN ENB TAIL1 VDD sg13_lv_pmos w=8u l=0.13u $ settles the tail gates and decoupling in a few ns
XMg1off TAIL1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ only holds the gate low
XMg2n VBN FULL TAIL2 VSS sg13_lv_nmos w=4u l=0.13u $ as the first group
XMg2p VBN FULLB TAIL2 VDD sg13_lv_pmos w=8u l=0.13u $ as the first group
XMg2off TAIL2 FULLB VSS VSS sg13_lv_nmos w=1u l=0.13u $ only holds the gate low

* source termination, 50 ohm a leg in both modes
XRp VDD PAD_P VSS rsil w=10u l=70u $ 50 ohm, 0.54 mA/um at 5.4 mA
XRn VDD PAD_N VSS rsil w=10u l=70u $ 50 ohm, 0.54 mA/um at 5.4 mA

* input pair
XMinp PAD_N A_P COM VSS sg13_lv_nmos w=96u l=0.13u ng=16 $ keeps the tail above 0.25 V at 6 mA, slow_cold
XMinn PAD_P A_N COM VSS sg13_lv_nmos w=96u l=0.13u ng=16 $ keeps the tail above 0.25 V at 6 mA, slow_cold

* tail, half of it off in half-speed mode
XMt1 COM TAIL1 VSS VSS sg13_lv_nmos w=4u l=0.5u m=54 $ 54 units, 2.7 mA
XMt2 COM TAIL2 VSS VSS sg13_lv_nmos w=4u l=0.5u m=54 $ 54 units, 2.7 mA

* Decouple the tail gates locally. Without these caps the predriver and driver close a common-mode
* loop through VBN that oscillated near 260 MHz at slow_cold.
XCt1 TAIL1 VSS cap_cmim w=20u l=20u $ 0.6 pF, pole with the gate switch well below 260 MHz
XCt2 TAIL2 VSS cap_cmim w=20u l=20u $ 0.6 pF, pole with the gate switch well below 260 MHz

* wire estimate, driver to bump
Cwp PAD_P VSS 15f
Cwn PAD_N VSS 15f
.ends cml_driver
