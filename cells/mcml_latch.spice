.subckt mcml_latch D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD VSS params: units=8
* Every device width, the tail and the filter cap scale with units and every resistor with 8/units,
* so the swing and the current densities stay those of the 8-unit latch. units must be 4 or 8.

* loads, each resistor in straight segments of l + 1.337 um of body
xrsp1 VDD sp1 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6} $ 1493 ohm at 8 units in six, bypassed unless HALF = 1, then the load is 2750 ohm
xrsp2 sp1 sp2 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsp3 sp2 sp3 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsp4 sp3 sp4 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsp5 sp4 sp5 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsp6 sp5 midp VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsn1 VDD sn1 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6} $ same as xrsp
xrsn2 sn1 sn2 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsn3 sn2 sn3 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsn4 sn3 sn4 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsn5 sn4 sn5 VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrsn6 sn5 midn VSS rsil w=0.5u l={(109.737*8/units/6-1.337)*1e-6}
xrmp1 midp mp1 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6} $ 1257 ohm at 8 units in five, with the bypass on-resistance 1375 ohm = 11k/8
xrmp2 mp1 mp2 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmp3 mp2 mp3 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmp4 mp3 mp4 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmp5 mp4 Q_P VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmn1 midn mn1 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6} $ same as xrmp
xrmn2 mn1 mn2 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmn3 mn2 mn3 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmn4 mn3 mn4 VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
xrmn5 mn4 Q_N VSS rsil w=0.5u l={(92.537*8/units/5-1.337)*1e-6}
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
xrg1 VBN g1 VSS rsil w=0.5u l=17.247u $ 1 kohm in four, 0.6 ns with the cap and the tail gate
xrg2 g1 g2 VSS rsil w=0.5u l=17.247u
xrg3 g2 g3 VSS rsil w=0.5u l=17.247u
xrg4 g3 gt VSS rsil w=0.5u l=17.247u
xcg gt VSS cap_cmim w={17e-6*units/8} l=17u $ 0.43 pF at 8 units, three times the tail gate, keeps 92 % of the tail at the clock crossing at slow_cold
.ends mcml_latch
