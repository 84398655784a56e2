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
xrc3a copy2 copy995 VSS rppd w=1u l=26.09u $ 6.77 kohm, puts the trim threshold at 99.5 % of the string
xrc3b copy995 copytop VSS rppd w=2u l=0.8u $ 0.1 kohm, the rest of 6.875 kohm
xpcopy nref pgate copytop VDD sg13_lv_pmos w=10u l=0.25u ng=2 $ two fifths of xpdiode at the same density
xndiode nref nref VSS VSS sg13_lv_nmos w=8u l=4u ng=2 $ long, so the copy holds while the deskew pin moves
xnoff nref enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch
xdeskew IB nref VSS VSS sg13_lv_nmos w=8u l=4u ng=2 $ equal to xndiode for 20 uA

* replica of two tail units
* Two units on half the load halve the string's resistance and its own capacitance, so the
* replica reads the line within a few ns even at HALF = 1.
* HALF = 1 opens the bypasses and doubles the load above and below the amplifier's tap, so the
* tap stays at three quarters of the load and the unit runs at half current.
xsx VDD reptop VSS rsil w=0.5u l=305.0u $ 4.125 kohm, in the load only at HALF = 1
xbx VDD HALF reptop VDD sg13_lv_pmos w=64u l=0.13u ng=16 $ about 30 ohm, taken off xs1
xs1 reptop rep25 VSS rsil w=0.5u l=98.6u $ 1.345 kohm, with the bypass 1.375 kohm
xs2 rep25 rep50 VSS rsil w=0.5u l=100.8u $ 1.375 kohm, narrow to keep its own capacitance small
xs3 rep50 rep75 VSS rsil w=0.5u l=100.8u $ 1.375 kohm
xs4a rep75 repa VSS rsil w=0.5u l=49.75u $ 688 ohm
xsya repa repboost VSS rsil w=0.5u l=49.75u $ 688 ohm, in the load only at HALF = 1
xbya repa HALF repboost VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ below the amplifier's tap, so its resistance does not set the current
xs4b repboost repb VSS rsil w=0.5u l=49.75u $ 688 ohm
xsyb repb rep VSS rsil w=0.5u l=49.75u $ 688 ohm, in the load only at HALF = 1
xbyb repb HALF rep VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ same as xbya
xrs rep copy2 tailtop VSS sg13_lv_nmos w=4u l=0.5u $ narrow so the units below sit near 0.3 V like a latch tail
xrt tailtop VBN VSS VSS sg13_lv_nmos w=4u l=0.5u m=2 $ two tail units

* error amplifier
xot otatail vcas VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 $ 120 uA tail
xia otaa rep75 otatail VSS sg13_lv_nmos w=32u l=0.25u ng=8 $ short and wide for gm
xib otab ref75 otatail VSS sg13_lv_nmos w=32u l=0.25u ng=8 $ matches xia
xla otaa otaa VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ short so the mirror pole stays far above the loop
xlb otab otab VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xla
xoa VBN otaa VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 $ six times xla
xob otan otab VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ equal to xlb
xnd otan otan VSS VSS sg13_lv_nmos w=4u l=0.5u $ short, so the mirror pole stays far above the loop
xno VBN otan VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 $ six times xnd
xvoff VBN enb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ empties the line while disabled

* Keep about 20 pF on VBN inside the block, because the loop is compensated by the line
* itself and would ring with only the far clock path attached. The series resistor adds a
* zero below the light line's crossover.
xrz VBN holdz VSS rsil w=8u l=171u $ 150 ohm
xhold holdz VSS cap_cmim w=115u l=115u $ 20 pF

* start-up boost
* The follower charges VBN until the replica reaches about three quarters of its current
* (four fifths at HALF = 1). It stops early because the replica's reading lags the line by
* a few ns, and a later cut-off overshot at HALF = 1.
xbt boosttail vcas VSS VSS sg13_lv_nmos w=4.5u l=0.5u $ 45 uA, turns the follower off in 1 to 4 ns
xb1 vddon repb boosttail VSS sg13_lv_nmos w=4u l=0.5u $ sharp threshold at small current
xb2 boost copytop boosttail VSS sg13_lv_nmos w=4u l=0.5u $ matches xb1
xbl boost blgate VDD VDD sg13_lv_pmos w=2u l=1u $ 15 uA pull-up, a third of the tail
xbld blgate blgate VDD VDD sg13_lv_pmos w=2u l=1u $ matches xbl
xblb blgate vcas VSS VSS sg13_lv_nmos w=1.5u l=0.5u $ 15 uA
xboff boost enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch
xbf VDD boost VBN VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ wide and short, since at slow_cold it runs near its threshold with VBN at 0.5 V

* trim boost
* A PMOS source finishes the charge, because near the end at slow_cold the follower has
* no gate drive left. It carries 240 times the share of the comparator's tail that exceeds
* xbpu's 27 uA, so it fades out near 99.5 % of the current and is off once the line has
* settled.
xct trimtail vcas VSS VSS sg13_lv_nmos w=4.5u l=0.5u $ 45 uA
xc1 pb rep75 trimtail VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ small gate on the amplifier's tap
xc2 VDD copy995 trimtail VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ matches xc1, drains to VDD so that no path through the disabled comparators reaches pb
xbpu pb blgate VDD VDD sg13_lv_pmos w=3.6u l=1u $ 27 uA, three fifths of the tail, holds xbp off near balance
xbpd pb pb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ mirror input
xbpoff pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum switch, holds xbp off while disabled
xbp VBN pb VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 $ up to about 4 mA

.ends bias
