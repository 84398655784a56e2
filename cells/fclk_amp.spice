.subckt fclk_amp IN_P IN_N Y_P Y_N HALF VBN VDD VSS

* tail bias
xrg VBN gate VSS rsil w=0.5u l=72u  $ 1 kohm, with xcg keeps clock kicks off the shared line
xcg gate VSS cap_cmim w=10u l=10u  $ 150 fF

* gain stage, 24 units
xmt tail gate VSS VSS sg13_lv_nmos w=4u l=0.5u m=24  $ unit devices
xmi1p Y_N IN_P tail VSS sg13_lv_nmos w=48u l=0.13u ng=12  $ wide for gain on a 300 mVppd input
xmi1n Y_P IN_N tail VSS sg13_lv_nmos w=48u l=0.13u ng=12  $ wide for gain on a 300 mVppd input
xrs1p VDD m1p VSS rsil w=1u l=65.5u  $ 458 ohm, in the load at half rate only
xrs1n VDD m1n VSS rsil w=1u l=65.5u  $ 458 ohm, in the load at half rate only
xmb1p m1p HALF VDD VDD sg13_lv_pmos w=48u l=0.13u ng=6  $ bypass, a few percent of the load
xmb1n m1n HALF VDD VDD sg13_lv_pmos w=48u l=0.13u ng=6  $ bypass, a few percent of the load
xrl1p m1p Y_P VSS rsil w=1u l=62.2u  $ 458 ohm with the bypass
xrl1n m1n Y_N VSS rsil w=1u l=62.2u  $ 458 ohm with the bypass

* wire to the deskew
cwp Y_P VSS 10f  $ wire estimate
cwn Y_N VSS 10f  $ wire estimate

.ends fclk_amp
