.subckt cml_predrv A_P A_N Y_P Y_N EN HALF BAL VBN VDD VSS
* enable logic
* BAL = 1 gates the tail as well as closing the short, so both outputs rest at VDD with no signal
* current left to leak across the switch.
XMenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMbap BALB BAL VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMban BALB BAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMonp1 ONX ENB VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMonp2 ON BAL ONX VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMonn1 ON ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMonn2 ON BAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMonbp ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMonbn ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfullp1 FULLX ONB VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMfullp2 FULL HALF FULLX VDD sg13_lv_pmos w=2u l=0.13u $ series pair, doubled
XMfulln1 FULL ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfulln2 FULL HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMfbp FULLB FULL VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMfbn FULLB FULL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* tail gate switches
XMg1n VBN ON TAIL1 VSS sg13_lv_nmos w=2u l=0.13u $ settles the tail gates and decoupling in a few ns
XMg1p VBN ONB TAIL1 VDD sg13_lv_pmos w=4u l=0.13u $ settles the tail gates and decoupling in a few ns
XMg1off TAIL1 ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ only holds the gate low
XMg2n VBN FULL TAIL2 VSS sg13_lv_nmos w=2u l=0.13u $ as the first group
XMg2p VBN FULLB TAIL2 VDD sg13_lv_pmos w=4u l=0.13u $ as the first group
XMg2off TAIL2 FULLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ only holds the gate low

* loads
* The bypassed segment is lengthened and the other shortened by the bypass resistance, to keep 275 ohm
* with the bypass on and 550 ohm with it open.
XRtp VDD MIDP VSS rsil w=2u l=91u $ 320 ohm, 1 mA/um at 2 mA
XRtn VDD MIDN VSS rsil w=2u l=91u $ 320 ohm, 1 mA/um at 2 mA
XRbp MIDP Y_P VSS rsil w=2u l=65u $ 230 ohm
XRbn MIDN Y_N VSS rsil w=2u l=65u $ 230 ohm
XMbyp MIDP HALF VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ about 50 ohm on
XMbyn MIDN HALF VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ about 50 ohm on

* balance short
XMbal Y_P BALB Y_N VDD sg13_lv_pmos w=8u l=0.13u $ carries leakage only, below 1 mV across it

* input pair
XMinp Y_N A_P COM VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ 2 mA with the tail above 0.25 V, slow_cold
XMinn Y_P A_N COM VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ 2 mA with the tail above 0.25 V, slow_cold

* tail, half of it off in half-speed mode
XMt1 COM TAIL1 VSS VSS sg13_lv_nmos w=4u l=0.5u m=20 $ 20 units, 1 mA
XMt2 COM TAIL2 VSS VSS sg13_lv_nmos w=4u l=0.5u m=20 $ 20 units, 1 mA

* Decouple the tail gates locally. Without these caps the predriver and driver close a common-mode
* loop through VBN that oscillated near 260 MHz at slow_cold.
XCt1 TAIL1 VSS cap_cmim w=20u l=20u $ 0.6 pF, pole with the gate switch well below 260 MHz
XCt2 TAIL2 VSS cap_cmim w=20u l=20u $ 0.6 pF, pole with the gate switch well below 260 MHz

* wire estimate, predriver to driver
Cwp Y_P VSS 10f
Cwn Y_N VSS 10f
.ends cml_predrv
