.subckt mcml_ckbuf A_P A_N Y_P Y_N HALF VBN VDD VSS params: units=16
* Every resistor is scaled by 24/units and every bypass by units/24, so the swing stays the same
* for any tail. The common-mode resistor is then shortened by 60 mV worth at full current, because
* a smaller tail gives slower edges, and the latch tails sag further at a slow clock crossing
* unless the clock sits higher. units must be a multiple of 4.

* common-mode resistor
xrcs VDD cmid VSS rsil w=0.5u l={(16.6*24/units+1.337*(24/units-1))*1e-6} $ 233 ohm at 24 units, bypassed unless HALF = 1
xrcm cmid ctop VSS rsil w=0.5u l={(9*24/units+1.337*(24/units-1))*1e-6-0.06/(units*50e-6*13.46)*1e-6} $ with the bypass about 160 ohm at 16 units, puts the clock CM near 0.79 V at slow_cold
xbyc VDD HALF cmid VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ about 55 ohm at 24 units, sized with xrcs

* loads
xrsp ctop midp VSS rsil w=0.5u l={(24*24/units+1.337*(24/units-1))*1e-6} $ 334 ohm at 24 units, bypassed unless HALF = 1
xrsn ctop midn VSS rsil w=0.5u l={(24*24/units+1.337*(24/units-1))*1e-6} $ same as xrsp
xrmp midp Y_P VSS rsil w=0.5u l={(13.5*24/units+1.337*(24/units-1))*1e-6} $ 190 ohm at 24 units, with the bypass about 260 ohm for 0.36 V of swing
xrmn midn Y_N VSS rsil w=0.5u l={(13.5*24/units+1.337*(24/units-1))*1e-6} $ same as xrmp
xbyp ctop HALF midp VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ about 70 ohm at 24 units, its source sits 0.25 V below VDD
xbyn ctop HALF midn VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ same as xbyp

* Input pair, the same at every size, so the tree leaves see one load.
xinp Y_N A_P st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ switches fully on a 0.55 V CML input
xinn Y_P A_N st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ same as xinp

* tail
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ 16 units drive the four clock pairs of a 2:1 cell at 1.25 GHz

* local gate filter
xrg VBN gt VSS rsil w=0.5u l=73u $ 1 kohm
xcg gt VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the tail gate against kickback
.ends mcml_ckbuf
