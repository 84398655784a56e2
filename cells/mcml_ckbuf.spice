.subckt mcml_ckbuf A_P A_N Y_P Y_N HALF VBN VDD VSS

* common-mode resistor
xrcs VDD cmid VSS rsil w=0.5u l=16.6u $ 233 ohm, bypassed unless HALF = 1
xrcm cmid ctop VSS rsil w=0.5u l=9u $ 127 ohm, with the bypass about 180 ohm, puts the clock CM near 0.74 V at 1.14 V
xbyc VDD HALF cmid VDD sg13_lv_pmos w=36u l=0.13u ng=9 $ about 55 ohm, sized with xrcs

* loads
xrsp ctop midp VSS rsil w=0.5u l=24u $ 334 ohm, bypassed unless HALF = 1
xrsn ctop midn VSS rsil w=0.5u l=24u $ same as xrsp
xrmp midp Y_P VSS rsil w=0.5u l=13.5u $ 190 ohm, with the bypass about 260 ohm for 0.36 V of swing
xrmn midn Y_N VSS rsil w=0.5u l=13.5u $ same as xrmp
xbyp ctop HALF midp VDD sg13_lv_pmos w=36u l=0.13u ng=9 $ about 70 ohm, its source sits 0.25 V below VDD
xbyn ctop HALF midn VDD sg13_lv_pmos w=36u l=0.13u ng=9 $ same as xbyp

* input pair
xinp Y_N A_P st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ switches fully on a 0.55 V CML input
xinn Y_P A_N st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ same as xinp

* tail, 24 units
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=24 $ 1.2 mA gives about 85 ps edges (20-80 %) into four clock pairs

* local gate filter
xrg VBN gt VSS rsil w=0.5u l=73u $ 1 kohm
xcg gt VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the tail gate against kickback
.ends mcml_ckbuf
