.subckt mcml_mux2 D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N EN HALF VBN VDD VSS

* local clock
xckbuf CK_P CK_N ckp ckn EN HALF VBN VDD VSS mcml_ckbuf
cwckp ckp VSS 8f $ wire estimate, clock spine over four stacks
cwckn ckn VSS 8f $ wire estimate, clock spine over four stacks

* D1 master, D2 master and slave
xl1 D1_P D1_N ckn ckp q1_p q1_n EN HALF VBN VDD VSS mcml_latch
xl2m D2_P D2_N ckn ckp m2_p m2_n EN HALF VBN VDD VSS mcml_latch
xl2s m2_p m2_n ckp ckn q2_p q2_n EN HALF VBN VDD VSS mcml_latch
cwq1p q1_p VSS 3f $ wire estimate
cwq1n q1_n VSS 3f $ wire estimate
cwm2p m2_p VSS 3f $ wire estimate
cwm2n m2_n VSS 3f $ wire estimate
cwq2p q2_p VSS 3f $ wire estimate
cwq2n q2_n VSS 3f $ wire estimate

* selector loads
xrsp VDD midp VSS rsil w=0.5u l=54.5u $ 753 ohm, bypassed unless HALF = 1, then the load is 1376 ohm
xrsn VDD midn VSS rsil w=0.5u l=54.5u $ same as xrsp
xrmp midp Y_P VSS rsil w=0.5u l=45u $ 623 ohm, with the bypass about 688 ohm = 11k/16
xrmn midn Y_N VSS rsil w=0.5u l=45u $ same as xrmp
xbyp VDD HALF midp VDD sg13_lv_pmos w=32u l=0.13u ng=8 $ about 65 ohm, a tenth of the load
xbyn VDD HALF midn VDD sg13_lv_pmos w=32u l=0.13u ng=8 $ same as xbyp

* selector, D1 in the high half
xap Y_N q1_p sa VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ inputs settle before their clock, so no headroom case at the data crossing
xan Y_P q1_n sa VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xbp Y_N q2_p sb VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xbn Y_P q2_n sb VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ same as xap
xca sa ckp st VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ about 11 uA/um at the clock crossing at slow_cold
xcb sb ckn st VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ same as xca

* selector tail, 16 units
xta st gfull VSS VSS sg13_lv_nmos w=4u l=0.5u m=8 $ unit device, stays on at HALF = 1
xtb st ghalf VSS VSS sg13_lv_nmos w=4u l=0.5u m=8 $ unit device, off at HALF = 1
xdecf gfull VSS cap_cmim w=10u l=10u $ 150 fF, holds the tail gate against kickback
xdech ghalf VSS cap_cmim w=10u l=10u $ same as xdecf

* enable and half gating
xenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xhfp halfb HALF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xhfn halfb HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xgen VBN EN gfull VSS sg13_lv_nmos w=1u l=0.13u $ small, with the tail gate it filters kickback
xgep VBN enb gfull VDD sg13_lv_pmos w=1u l=0.13u $ small, passes VBN where the NMOS is weak
xgoff gfull enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, pulls the tail gate to VSS
xghn gfull halfb ghalf VSS sg13_lv_nmos w=1u l=0.13u $ same as xgen
xghp gfull HALF ghalf VDD sg13_lv_pmos w=1u l=0.13u $ same as xgep
xghoff ghalf HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, pulls the tail gate to VSS
.ends mcml_mux2
