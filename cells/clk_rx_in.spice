.subckt clk_rx_in IN_P IN_N Y_P Y_N VBN VDD VSS

* tail gate filter
xrg VBN vbt VSS rsil w=0.5u l=73u $ 1 kohm
xdecap vbt VSS cap_cmim w=14u l=14u $ 0.3 pF keeps tail drain kicks off the gate line

* ac coupling and input bias
xcinp IN_P gp cap_cmim w=18u l=18u $ 0.5 pF, 80 MHz corner with the 4 kohm bias
xcinn IN_N gn cap_cmim w=18u l=18u $ 0.5 pF, 80 MHz corner with the 4 kohm bias
xbiasp gp cm VSS rsil w=0.5u l=293u $ 4 kohm, far above the 50 ohm source
xbiasn gn cm VSS rsil w=0.5u l=293u $ 4 kohm, far above the 50 ohm source

* The input level is a replica of the CML common mode (VDD - 0.275 V), so the pair sits
* where every other CML input sits and follows the bias over corners.
xcmload VDD cm VSS rsil w=0.5u l=201.6u $ 2750 ohm, two units give 0.275 V
xcmtail cm vbt VSS VSS sg13_lv_nmos w=4u l=0.5u m=2 $ two tail units

* first stage
xload1p VDD a_n VSS rsil w=0.5u l=100.8u $ 1375 ohm, 0.55 V at eight units
xload1n VDD a_p VSS rsil w=0.5u l=100.8u $ 1375 ohm, 0.55 V at eight units
xin1p a_n gp s1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ wide for gain on a 400 mVppd input
xin1n a_p gn s1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ wide for gain on a 400 mVppd input
xtail1 s1 vbt VSS VSS sg13_lv_nmos w=4u l=0.5u m=8 $ eight tail units

* output stage
xload2p VDD Y_N VSS rsil w=0.5u l=100.8u $ 1375 ohm, 0.55 V at eight units
xload2n VDD Y_P VSS rsil w=0.5u l=100.8u $ 1375 ohm, 0.55 V at eight units
xin2p Y_N a_p s2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ switches fully on 0.55 V
xin2n Y_P a_n s2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ switches fully on 0.55 V
xtail2 s2 vbt VSS VSS sg13_lv_nmos w=4u l=0.5u m=8 $ eight tail units drive the 16-unit tree root

.ends clk_rx_in
