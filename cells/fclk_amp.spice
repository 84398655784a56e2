.subckt fclk_amp IN_P IN_N Y_P Y_N EN HALF VBN VDD VSS

* enable and half-rate control
xmenbp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmfp1 fm enb VDD VDD sg13_lv_pmos w=1u l=0.13u  $ series pull-up of the nor
xmfp2 full HALF fm VDD sg13_lv_pmos w=1u l=0.13u  $ series pull-up of the nor
xmfn1 full enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmfn2 full HALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmfbp fullb full VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmfbn fullb full VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic

* tail gates
xmg1n VBN EN gate1 VSS sg13_lv_nmos w=1u l=0.13u  $ static gate line, any size passes
xmg1p VBN enb gate1 VDD sg13_lv_pmos w=1u l=0.13u  $ static gate line, any size passes
xmg1d gate1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds the tails off in idle
xmg2n VBN full gate2 VSS sg13_lv_nmos w=1u l=0.13u  $ static gate line, any size passes
xmg2p VBN fullb gate2 VDD sg13_lv_pmos w=1u l=0.13u  $ static gate line, any size passes
xmg2d gate2 fullb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds the second halves off

* gain stage, 24 units
xmt1a tail1 gate1 VSS VSS sg13_lv_nmos w=4u l=0.5u m=12  $ unit devices, always on
xmt1b tail1 gate2 VSS VSS sg13_lv_nmos w=4u l=0.5u m=12  $ unit devices, off at half rate
xmi1p Y_N IN_P tail1 VSS sg13_lv_nmos w=48u l=0.13u ng=12  $ wide for gain on a 300 mVppd input
xmi1n Y_P IN_N tail1 VSS sg13_lv_nmos w=48u l=0.13u ng=12  $ wide for gain on a 300 mVppd input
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
