.subckt bias IREF EN HALF VBN IB VDD VSS

* enable
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives switch gates only
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives switch gates only
xon vddon enb VDD VDD sg13_lv_pmos w=8u l=0.13u $ about 15 mV drop at 30 uA

* reference input
xpin IREF enb VSS VSS sg13_lv_nmos w=2u l=0.13u $ takes the whole reference current while disabled
xcas pgate vcas IREF VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ low current density so the pin sits 40 to 110 mV above VSS
xrcas vddon vcas VSS rppd w=0.5u l=50u $ about 26 kohm, 30 uA into xcasd
xcasd vcas vcas VSS VSS sg13_lv_nmos w=3u l=0.5u $ master of the pin cascode and the amplifier tails
xcasoff vcas enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch

* three quarters of iref times 11 kohm
xr1 VDD ref25 VSS rppd w=1u l=10.43u $ 2.75 kohm, a quarter of 11 kohm
xr2 ref25 ref50 VSS rppd w=1u l=10.43u $ 2.75 kohm
xr3 ref50 ref75 VSS rppd w=1u l=10.43u $ 2.75 kohm
xpdiode pgate pgate ref75 VDD sg13_lv_pmos w=25u l=0.25u ng=5 $ wide and short for a low VSG, so xcas keeps its headroom at 1.14 V
xpoff pgate EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum switch

* deskew current, iref / 2.5
xrc1 VDD copy1 VSS rppd w=1u l=26.49u $ 6.875 kohm, 2.5 times xr1
xrc2 copy1 copy2 VSS rppd w=1u l=26.49u $ 6.875 kohm
xrc3a copy2 copy97 VSS rppd w=1u l=24.11u $ 6.25 kohm, puts the boost threshold at 97 % of the string
xrc3b copy97 copytop VSS rppd w=1u l=2.38u $ 0.62 kohm, the rest of 6.875 kohm
xpcopy nref pgate copytop VDD sg13_lv_pmos w=10u l=0.25u ng=2 $ two fifths of xpdiode at the same density
xndiode nref nref VSS VSS sg13_lv_nmos w=8u l=4u ng=2 $ long, so the copy holds while the deskew pin moves
xnoff nref enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch
xdeskew IB nref VSS VSS sg13_lv_nmos w=8u l=4u ng=2 $ equal to xndiode for 20 uA

* replica of one tail unit
* HALF = 1 opens the bypasses and doubles the load above and below the amplifier's tap, so the
* tap stays at three quarters of the load and the unit runs at half current.
xsx VDD reptop VSS rsil w=0.5u l=611.6u $ 8.25 kohm, in the load only at HALF = 1
xbx VDD HALF reptop VDD sg13_lv_pmos w=32u l=0.13u ng=8 $ about 60 ohm, taken off xs1
xs1 reptop rep25 VSS rsil w=0.5u l=198.4u $ 2.69 kohm, with the bypass 2.75 kohm
xs2 rep25 rep50 VSS rsil w=0.5u l=202.9u $ 2.75 kohm, narrow to keep its own capacitance small
xs3 rep50 rep75 VSS rsil w=0.5u l=202.9u $ 2.75 kohm
xs4a rep75 repa VSS rsil w=0.5u l=100.8u $ 1.375 kohm
xsya repa repboost VSS rsil w=0.5u l=100.8u $ 1.375 kohm, in the load only at HALF = 1
xbya repa HALF repboost VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ below the amplifier's tap, so its resistance does not set the current
xs4b repboost repb VSS rsil w=0.5u l=100.8u $ 1.375 kohm
xsyb repb rep VSS rsil w=0.5u l=100.8u $ 1.375 kohm, in the load only at HALF = 1
xbyb repb HALF rep VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ same as xbya
xrs rep copy2 tailtop VSS sg13_lv_nmos w=2u l=0.5u $ narrow so the unit below sits near 0.3 V like a latch tail
xrt tailtop VBN VSS VSS sg13_lv_nmos w=4u l=0.5u $ one tail unit

* error amplifier
xot otatail vcas VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 $ 120 uA tail
xia otaa rep75 otatail VSS sg13_lv_nmos w=32u l=0.25u ng=8 $ near weak inversion for gm, the tap's pole still above the loop
xib otab ref75 otatail VSS sg13_lv_nmos w=32u l=0.25u ng=8 $ matches xia
xla otaa otaa VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ short so the mirror pole stays far above the loop
xlb otab otab VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xla
xoa VBN otaa VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 $ six times xla, slews the loaded line at about 0.7 mA
xob otan otab VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ equal to xlb
xnd otan otan VSS VSS sg13_lv_nmos w=4u l=0.5u $ short, so the mirror pole stays far above the loop
xno VBN otan VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 $ six times xnd
xvoff VBN enb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ empties the lane's 55 pF in about 10 ns

* Keep about 20 pF on VBN inside the block, because the loop is compensated by the line
* itself and would ring with only the far clock path attached. The series resistor adds a
* zero below the light line's crossover.
xrz VBN holdz VSS rsil w=8u l=171u $ 150 ohm
xhold holdz VSS cap_cmim w=115u l=115u $ 20 pF

* start-up boost
* The follower charges VBN until the replica reaches about 97 % of its current, which
* leaves VBN within 1 %. The amplifier then only trims the line, which it does slowly on
* a whole die's load. The pull-up is half the tail, so the comparator trips at its
* threshold without a built-in offset.
xbt boosttail vcas VSS VSS sg13_lv_nmos w=4.5u l=0.5u $ 45 uA, turns the follower off in 1 to 4 ns
xb1 vddon rep75 boosttail VSS sg13_lv_nmos w=16u l=0.25u ng=4 $ wide and short for a sharp threshold
xb2 boost copy97 boosttail VSS sg13_lv_nmos w=16u l=0.25u ng=4 $ matches xb1
xbl boost blgate VDD VDD sg13_lv_pmos w=4u l=1u $ 22.5 uA pull-up, half the tail
xbld blgate blgate VDD VDD sg13_lv_pmos w=4u l=1u $ matches xbl
xblb blgate vcas VSS VSS sg13_lv_nmos w=2.25u l=0.5u $ 22.5 uA
xboff boost enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch
xbf VDD boost VBN VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ wide and short, since at slow_cold it runs near its threshold with VBN at 0.5 V

.ends bias
