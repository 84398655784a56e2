.subckt mcml_latch D_P D_N CK_P CK_N Q_P Q_N EN HALF VBN VDD VSS

* loads
xrsp VDD midp VSS rsil w=0.5u l=108.4u $ 1493 ohm, bypassed unless HALF = 1, then the load is 2750 ohm
xrsn VDD midn VSS rsil w=0.5u l=108.4u $ same as xrsp
xrmp midp Q_P VSS rsil w=0.5u l=91.2u $ 1257 ohm, with the bypass on-resistance 1375 ohm = 11k/8
xrmn midn Q_N VSS rsil w=0.5u l=91.2u $ same as xrmp
xbyp VDD HALF midp VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ about 120 ohm, small against the load at every corner
xbyn VDD HALF midn VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ same as xbyp

* data and hold pairs
xdp Q_N D_P sd VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ keeps the tail top near 0.2 V at the data crossing at slow_cold
xdn Q_P D_N sd VSS sg13_lv_nmos w=20u l=0.13u ng=5 $ same as xdp
xhp Q_N Q_P sh VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ small, it only holds, and loads the outputs lightly
xhn Q_P Q_N sh VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ same as xhp

* clock pair
xcp sd CK_P tt VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ about 8 uA/um at the clock crossing, so the tail keeps 0.15 V at slow_cold
xcn sh CK_N tt VSS sg13_lv_nmos w=28u l=0.13u ng=7 $ same as xcp

* tail, 8 units
xta tt gfull VSS VSS sg13_lv_nmos w=4u l=0.5u m=4 $ unit device, stays on at HALF = 1
xtb tt ghalf VSS VSS sg13_lv_nmos w=4u l=0.5u m=4 $ unit device, off at HALF = 1

* The tail top drops 80 mV at each clock crossing and its gate-drain capacitance pulled the
* tail gate down with it, costing a further 8 % of tail current. These caps hold the gates.
xdecf gfull VSS cap_cmim w=10u l=10u $ 150 fF, about half the tail gate
xdech ghalf VSS cap_cmim w=10u l=10u $ same as xdecf

* enable and half gating
xenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xhfp halfb HALF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xhfn halfb HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xgen VBN EN gfull VSS sg13_lv_nmos w=1u l=0.13u $ small, with the tail gate it filters clock kickback
xgep VBN enb gfull VDD sg13_lv_pmos w=1u l=0.13u $ small, passes VBN where the NMOS is weak
xgoff gfull enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, pulls the tail gate to VSS
xghn gfull halfb ghalf VSS sg13_lv_nmos w=1u l=0.13u $ same as xgen
xghp gfull HALF ghalf VDD sg13_lv_pmos w=1u l=0.13u $ same as xgep
xghoff ghalf HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, pulls the tail gate to VSS
.ends mcml_latch
