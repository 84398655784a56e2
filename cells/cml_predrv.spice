.subckt cml_predrv A_P A_N Y_P Y_N HALF BAL VBN VDD VSS
* balance
* BAL = 1 opens the switch between the tail and the input pair, so both outputs rest at VDD and
* the driver's legs carry equal current. The tail gates stay on VBN, so a BAL release draws no
* charge from the bias line.
XMbap BALB BAL VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the switch gate in about 50 ps
XMban BALB BAL VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the switch gate in about 50 ps
XMsw COM BALB TOP VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ about 10 ohm, 12 mV at 1.2 mA

* loads
* The bypassed segment is lengthened and the other shortened by the bypass resistance, to keep 458 ohm
* with the bypass on and 917 ohm with it open.
XRtp VDD MIDP VSS rsil w=2u l=155u $ 542 ohm, 0.6 mA/um at 1.2 mA
XRtn VDD MIDN VSS rsil w=2u l=155u $ 542 ohm, 0.6 mA/um at 1.2 mA
XRbp MIDP Y_P VSS rsil w=2u l=107u $ 375 ohm
XRbn MIDN Y_N VSS rsil w=2u l=107u $ 375 ohm
XMbyp MIDP HALF VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ about 83 ohm on
XMbyn MIDN HALF VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ about 83 ohm on

* input pair
XMinp Y_N A_P COM VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ 2 mA with the tail above 0.25 V, slow_cold
XMinn Y_P A_N COM VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ 2 mA with the tail above 0.25 V, slow_cold

* tail, 24 units
XMt TOP TAIL VSS VSS sg13_lv_nmos w=4u l=0.5u m=24 $ 1.2 mA, 0.6 mA at HALF = 1

* Filter the tail gate locally. Without it the predriver and driver close a common-mode loop
* through VBN that oscillated near 260 MHz at slow_cold.
XRg VBN TAIL VSS rsil w=0.5u l=73u $ 1 kohm
XCt TAIL VSS cap_cmim w=28u l=28u $ 1.2 pF, with the tail gate a pole near 80 MHz

* wire estimate, predriver to driver
Cwp Y_P VSS 10f
Cwn Y_N VSS 10f
.ends cml_predrv
