.subckt mcml_ckbuf A_P A_N Y_P Y_N HALF VBN VDD VSS params: units=16
* Every resistor is scaled by 24/units and every bypass by units/24, so the swing stays the same
* for any tail. The common-mode resistor is then shortened by 60 mV worth at full current, because
* a smaller tail gives slower edges, and the latch tails sag further at a slow clock crossing
* unless the clock sits higher. units must be a multiple of 4.
* Each resistor is drawn as straight rsil segments in series, a fixed count per resistor, so the
* segment length carries the scaling. A 0.5 um segment of length l is worth l + 1.337 um of body.
* The 1 um segments need 1.98 times that length for the same resistance and count 1.30 um for their
* heads. They carry the whole tail, 1.3 mA at fast, against the kit's 2 mA/um.

* common-mode resistor
xrcs1 VDD cs1 VSS rsil w=0.5u l={(17.937*12/units-1.337)*1e-6} $ 233 ohm at 24 units in two, bypassed unless HALF = 1
xrcs2 cs1 cmid VSS rsil w=0.5u l={(17.937*12/units-1.337)*1e-6}
xrcm1 cmid cm1 VSS rsil w=1u l={(0.99*(10.337*24/units-0.06/(units*50e-6*13.46))-1.30)*1e-6} $ with the bypass about 160 ohm at 16 units, puts the clock CM near 0.79 V at slow_cold
xrcm2 cm1 ctop VSS rsil w=1u l={(0.99*(10.337*24/units-0.06/(units*50e-6*13.46))-1.30)*1e-6}
xbyc VDD HALF cmid VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ about 55 ohm at 24 units, sized with xrcs

* loads
xrsp1 ctop sp1 VSS rsil w=0.5u l={(25.337*12/units-1.337)*1e-6} $ 334 ohm at 24 units in two, bypassed unless HALF = 1
xrsp2 sp1 midp VSS rsil w=0.5u l={(25.337*12/units-1.337)*1e-6}
xrsn1 ctop sn1 VSS rsil w=0.5u l={(25.337*12/units-1.337)*1e-6}
xrsn2 sn1 midn VSS rsil w=0.5u l={(25.337*12/units-1.337)*1e-6}
xrmp1 midp mp1 VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6} $ 190 ohm at 24 units in three, with the bypass about 260 ohm for 0.36 V of swing
xrmp2 mp1 mp2 VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6}
xrmp3 mp2 Y_P VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6}
xrmn1 midn mn1 VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6}
xrmn2 mn1 mn2 VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6}
xrmn3 mn2 Y_N VSS rsil w=1u l={(0.66*14.837*24/units-1.30)*1e-6}
xbyp ctop HALF midp VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ about 70 ohm at 24 units, its source sits 0.25 V below VDD
xbyn ctop HALF midn VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ same as xbyp

* Input pair, the same at every size, so the tree leaves see one load.
xinp Y_N A_P st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ switches fully on a 0.55 V CML input
xinn Y_P A_N st VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ same as xinp

* tail
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ 16 units drive the four clock pairs of a 2:1 cell at 1.25 GHz

* local gate filter
xrg1 VBN g1 VSS rsil w=0.5u l=17.247u $ 1 kohm in four
xrg2 g1 g2 VSS rsil w=0.5u l=17.247u
xrg3 g2 g3 VSS rsil w=0.5u l=17.247u
xrg4 g3 gt VSS rsil w=0.5u l=17.247u
xcg gt VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the tail gate against kickback
.ends mcml_ckbuf
