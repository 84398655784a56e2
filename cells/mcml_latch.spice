.subckt mcml_latch D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD VSS params: units=8
* Every device width, the tail and the filter cap scale with units and every resistor with 8/units,
* so the swing and the current densities stay those of the 8-unit latch. units must be 4 or 8.

* loads
xrsp VDD midp VSS rsil w=0.5u l={(108.4*8/units+1.337*(8/units-1))*1e-6} $ 1493 ohm at 8 units, bypassed unless HALF = 1, then the load is 2750 ohm
xrsn VDD midn VSS rsil w=0.5u l={(108.4*8/units+1.337*(8/units-1))*1e-6} $ same as xrsp
xrmp midp Q_P VSS rsil w=0.5u l={(91.2*8/units+1.337*(8/units-1))*1e-6} $ 1257 ohm at 8 units, with the bypass on-resistance 1375 ohm = 11k/8
xrmn midn Q_N VSS rsil w=0.5u l={(91.2*8/units+1.337*(8/units-1))*1e-6} $ same as xrmp
xbyp VDD HALF midp VDD sg13_lv_pmos w={2e-6*units} l=0.13u ng=4 $ about 120 ohm at 8 units, small against the load at every corner
xbyn VDD HALF midn VDD sg13_lv_pmos w={2e-6*units} l=0.13u ng=4 $ same as xbyp

* data and hold pairs
xdp Q_N D_P sd VSS sg13_lv_nmos w={2.5e-6*units} l=0.13u ng=5 $ 20 um at 8 units keeps the tail top near 0.2 V at the data crossing at slow_cold
xdn Q_P D_N sd VSS sg13_lv_nmos w={2.5e-6*units} l=0.13u ng=5 $ same as xdp
xhp Q_N Q_P sh VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng=2 $ small, it only holds, and loads the outputs lightly
xhn Q_P Q_N sh VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng=2 $ same as xhp

* clock pair
xcp sd CK_P tt VSS sg13_lv_nmos w={3.5e-6*units} l=0.13u ng=7 $ about 8 uA/um at the clock crossing, so the tail keeps 0.15 V at slow_cold
xcn sh CK_N tt VSS sg13_lv_nmos w={3.5e-6*units} l=0.13u ng=7 $ same as xcp

* tail
xt tt gt VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ unit device, half current at HALF = 1 from the bias block

* The tail top drops 80 mV at each clock crossing, and the gate-drain capacitance pulls the
* tail gate with it. The local cap holds the gate, and the resistor keeps the kick off VBN.
xrg VBN gt VSS rsil w=0.5u l=73u $ 1 kohm, 0.6 ns with the cap and the tail gate
xcg gt VSS cap_cmim w={17e-6*units/8} l=17u $ 0.43 pF at 8 units, three times the tail gate, keeps 92 % of the tail at the clock crossing at slow_cold
.ends mcml_latch
