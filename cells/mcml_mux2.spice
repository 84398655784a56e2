.subckt mcml_mux2 D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N HALF VBN VDD VSS params: ckunits=16

* local clock
xckbuf CK_P CK_N ckp ckn HALF VBN VDD VSS mcml_ckbuf units={ckunits}

* D1 master, D2 master and slave
xl1 D1_P D1_N ckn ckp q1_p q1_n HALF VBN VDD VSS mcml_latch
xl2m D2_P D2_N ckn ckp m2_p m2_n HALF VBN VDD VSS mcml_latch
xl2s m2_p m2_n ckp ckn q2_p q2_n HALF VBN VDD VSS mcml_latch

* selector loads, in straight segments
xrsp1 VDD sp1 VSS rsil w=0.5u l=17.297u $ 1003 ohm in four, bypassed unless HALF = 1, then the load is 1833 ohm
xrsp2 sp1 sp2 VSS rsil w=0.5u l=17.297u
xrsp3 sp2 sp3 VSS rsil w=0.5u l=17.297u
xrsp4 sp3 midp VSS rsil w=0.5u l=17.297u
xrsn1 VDD sn1 VSS rsil w=0.5u l=17.297u $ same as xrsp
xrsn2 sn1 sn2 VSS rsil w=0.5u l=17.297u
xrsn3 sn2 sn3 VSS rsil w=0.5u l=17.297u
xrsn4 sn3 midn VSS rsil w=0.5u l=17.297u
xrmp1 midp mp1 VSS rsil w=0.5u l=19.209u $ 830 ohm in three, with the bypass about 917 ohm = 11k/12
xrmp2 mp1 mp2 VSS rsil w=0.5u l=19.209u
xrmp3 mp2 Y_P VSS rsil w=0.5u l=19.209u
xrmn1 midn mn1 VSS rsil w=0.5u l=19.209u $ same as xrmp
xrmn2 mn1 mn2 VSS rsil w=0.5u l=19.209u
xrmn3 mn2 Y_N VSS rsil w=0.5u l=19.209u
xbyp VDD HALF midp VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ about 87 ohm, a tenth of the load
xbyn VDD HALF midn VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ same as xbyp

* selector, D1 in the high half
xap Y_N q1_p sa VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ inputs settle before their clock, so no headroom case at the data crossing
xan Y_P q1_n sa VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xbp Y_N q2_p sb VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xbn Y_P q2_n sb VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xca sa ckp st VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ about 11 uA/um at the clock crossing at slow_cold
xcb sb ckn st VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ same as xca

* selector tail, 12 units
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=12 $ 0.6 mA, the output still settles within a third of a UI into the predriver

* local gate filter
xrg1 VBN g1 VSS rsil w=0.5u l=17.247u $ 1 kohm in four
xrg2 g1 g2 VSS rsil w=0.5u l=17.247u
xrg3 g2 g3 VSS rsil w=0.5u l=17.247u
xrg4 g3 gt VSS rsil w=0.5u l=17.247u
xcg gt VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the tail gate against kickback
.ends mcml_mux2
