.subckt cml_driver A_P A_N PAD_P PAD_N HALF VBN VDD VSS
* HALF halves the tail through VBN alone, so the swing halves into the fixed termination.

* source termination, 50 ohm a leg in both modes
XRp VDD PAD_P VSS rsil w=10u l=70u $ 50 ohm, 0.54 mA/um at 5.4 mA
XRn VDD PAD_N VSS rsil w=10u l=70u $ 50 ohm, 0.54 mA/um at 5.4 mA

* input pair
XMinp PAD_N A_P COM VSS sg13_lv_nmos w=96u l=0.13u ng=16 $ keeps the tail above 0.25 V at 6 mA, slow_cold
XMinn PAD_P A_N COM VSS sg13_lv_nmos w=96u l=0.13u ng=16 $ keeps the tail above 0.25 V at 6 mA, slow_cold

* tail, 100 units
XMt COM TAIL VSS VSS sg13_lv_nmos w=4u l=0.5u m=100 $ 5 mA, trimmed from 120 units for the energy limit

* Filter the tail gate locally. Without it the predriver and driver close a common-mode loop
* through VBN that oscillated near 260 MHz at slow_cold.
XRg VBN TAIL VSS rsil w=1u l=71u $ 500 ohm
XCt TAIL VSS cap_cmim w=28u l=28u $ 1.2 pF, with the tail gate a pole near 100 MHz

* wire estimate, driver to bump
Cwp PAD_P VSS 15f
Cwn PAD_N VSS 15f
.ends cml_driver
