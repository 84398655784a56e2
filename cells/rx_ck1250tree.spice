.subckt rx_ck1250tree CK_P CK_N L0_P L0_N L1_P L1_N L2_P L2_N L3_P L3_N L4_P L4_N L5_P L5_N L6_P L6_N L7_P L7_N DIV_P DIV_N HALF VBN VDD VSS

.subckt rtree_stage A_P A_N Y_P Y_N GATE HALF VDD VSS params: units=24
xsegp VDD midp VSS rsil w=0.5u l={(12400/units-18)/13.46*1e-6} $ opened by HALF = 1 to double the load
xsegn VDD midn VSS rsil w=0.5u l={(12400/units-18)/13.46*1e-6} $ same as xsegp
xbyp VDD HALF midp VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ on-resistance about 1400/units ohm, taken off xloadp
xbyn VDD HALF midn VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ same as xbyp
* Each load carries its whole tail half of every period, 1.53 mA at fast at 20 units, so it is 0.04 um
* wide a unit against the rating of 2 mA/um. It is drawn as three straight segments in series, each
* with heads of 9 ohm um / w a pair.
xloadp1 midp lp1 VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6} $ 9600/units ohm in three, with the bypass 11k/units for 0.55 V
xloadp2 lp1 lp2 VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6}
xloadp3 lp2 Y_N VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6}
xloadn1 midn ln1 VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6} $ same as xloadp1
xloadn2 ln1 ln2 VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6}
xloadn3 ln2 Y_P VSS rsil w={0.04e-6*units} l={(9600-675)/units*(0.04*units+0.02)/21*1e-6}
xinp Y_N A_P tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng={units/4} $ 1 um per unit switches on 0.4 V
xinn Y_P A_N tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng={units/4} $ same as xinp
xtail tail GATE VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ unit devices
.ends rtree_stage

* tail bias
xrg VBN gate VSS rsil w=0.5u l=72u $ 1 kohm, with xdec filters kicks from every tail in the tree
xdec gate VSS cap_cmim w=12u l=12u $ 0.2 pF

* root at the middle of the slice
xroot CK_P CK_N root_p root_n gate HALF VDD VSS rtree_stage units=20

* branches
xleft lin_p lin_n left_p left_n gate HALF VDD VSS rtree_stage units=20
xright rin_p rin_n right_p right_n gate HALF VDD VSS rtree_stage units=20

* wire
rw0 root_p lin_p 12 $ wire estimate, 120 um
rw1 root_p rin_p 12 $ wire estimate, 120 um
rw2 root_p DIV_P 2 $ wire estimate, 20 um
rw3 left_p lt0_p 6 $ wire estimate, 60 um
rw4 lt0_p L0_P 3 $ wire estimate, 30 um
rw5 lt0_p L1_P 3 $ wire estimate, 30 um
rw6 left_p lt1_p 6 $ wire estimate, 60 um
rw7 lt1_p L2_P 3 $ wire estimate, 30 um
rw8 lt1_p L3_P 3 $ wire estimate, 30 um
rw9 right_p rt0_p 6 $ wire estimate, 60 um
rw10 rt0_p L4_P 3 $ wire estimate, 30 um
rw11 rt0_p L5_P 3 $ wire estimate, 30 um
rw12 right_p rt1_p 6 $ wire estimate, 60 um
rw13 rt1_p L6_P 3 $ wire estimate, 30 um
rw14 rt1_p L7_P 3 $ wire estimate, 30 um
rw15 root_n lin_n 12 $ wire estimate, 120 um
rw16 root_n rin_n 12 $ wire estimate, 120 um
rw17 root_n DIV_N 2 $ wire estimate, 20 um
rw18 left_n lt0_n 6 $ wire estimate, 60 um
rw19 lt0_n L0_N 3 $ wire estimate, 30 um
rw20 lt0_n L1_N 3 $ wire estimate, 30 um
rw21 left_n lt1_n 6 $ wire estimate, 60 um
rw22 lt1_n L2_N 3 $ wire estimate, 30 um
rw23 lt1_n L3_N 3 $ wire estimate, 30 um
rw24 right_n rt0_n 6 $ wire estimate, 60 um
rw25 rt0_n L4_N 3 $ wire estimate, 30 um
rw26 rt0_n L5_N 3 $ wire estimate, 30 um
rw27 right_n rt1_n 6 $ wire estimate, 60 um
rw28 rt1_n L6_N 3 $ wire estimate, 30 um
rw29 rt1_n L7_N 3 $ wire estimate, 30 um
cw_ck_p CK_P VSS 10f $ wire estimate
cw_root_p root_p VSS 26f $ wire estimate
cw_lin_p lin_p VSS 13f $ wire estimate
cw_rin_p rin_p VSS 13f $ wire estimate
cw_div_p DIV_P VSS 3f $ wire estimate
cw_left_p left_p VSS 12f $ wire estimate
cw_lt0_p lt0_p VSS 13f $ wire estimate
cw_l0_p L0_P VSS 4f $ wire estimate
cw_l1_p L1_P VSS 4f $ wire estimate
cw_lt1_p lt1_p VSS 13f $ wire estimate
cw_l2_p L2_P VSS 4f $ wire estimate
cw_l3_p L3_P VSS 4f $ wire estimate
cw_right_p right_p VSS 12f $ wire estimate
cw_rt0_p rt0_p VSS 13f $ wire estimate
cw_l4_p L4_P VSS 4f $ wire estimate
cw_l5_p L5_P VSS 4f $ wire estimate
cw_rt1_p rt1_p VSS 13f $ wire estimate
cw_l6_p L6_P VSS 4f $ wire estimate
cw_l7_p L7_P VSS 4f $ wire estimate
cw_ck_n CK_N VSS 10f $ wire estimate
cw_root_n root_n VSS 26f $ wire estimate
cw_lin_n lin_n VSS 13f $ wire estimate
cw_rin_n rin_n VSS 13f $ wire estimate
cw_div_n DIV_N VSS 3f $ wire estimate
cw_left_n left_n VSS 12f $ wire estimate
cw_lt0_n lt0_n VSS 13f $ wire estimate
cw_l0_n L0_N VSS 4f $ wire estimate
cw_l1_n L1_N VSS 4f $ wire estimate
cw_lt1_n lt1_n VSS 13f $ wire estimate
cw_l2_n L2_N VSS 4f $ wire estimate
cw_l3_n L3_N VSS 4f $ wire estimate
cw_right_n right_n VSS 12f $ wire estimate
cw_rt0_n rt0_n VSS 13f $ wire estimate
cw_l4_n L4_N VSS 4f $ wire estimate
cw_l5_n L5_N VSS 4f $ wire estimate
cw_rt1_n rt1_n VSS 13f $ wire estimate
cw_l6_n L6_N VSS 4f $ wire estimate
cw_l7_n L7_N VSS 4f $ wire estimate
.ends rx_ck1250tree
