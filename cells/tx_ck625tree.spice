.subckt tx_ck625tree CK_P CK_N L0A_P L0A_N L0B_P L0B_N L1A_P L1A_N L1B_P L1B_N L2A_P L2A_N L2B_P L2B_N L3A_P L3A_N L3B_P L3B_N L4A_P L4A_N L4B_P L4B_N L5A_P L5A_N L5B_P L5B_N L6A_P L6A_N L6B_P L6B_N L7A_P L7A_N L7B_P L7B_N DIV_P DIV_N HALF VBN VDD VSS

.subckt ck625_stage A_P A_N Y_P Y_N G HALF VDD VSS params: units=16
xsegp VDD midp VSS rsil w=0.5u l={(12400/units-18)/13.46*1e-6} $ opened by HALF = 1 to double the load
xsegn VDD midn VSS rsil w=0.5u l={(12400/units-18)/13.46*1e-6} $ same as xsegp
xbyp VDD HALF midp VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ on-resistance about 1400/units ohm, taken off xloadp
xbyn VDD HALF midn VDD sg13_lv_pmos w={1.5e-6*units} l=0.13u ng={units/4} $ same as xbyp
* Each load carries its whole tail half of every period, about 80 uA a unit at fast, so it is 0.05 um
* wide a unit against the rating of 2 mA/um. Its heads are 9 ohm um / w a pair.
xloadp midp Y_N VSS rsil w={0.05e-6*units} l={(9600-180)/units*(0.05*units+0.02)/7*1e-6} $ 9600/units ohm, with the bypass 11k/units for 0.55 V
xloadn midn Y_P VSS rsil w={0.05e-6*units} l={(9600-180)/units*(0.05*units+0.02)/7*1e-6} $ same as xloadp
xinp Y_N A_P tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng={units/4} $ 1 um per unit switches on 0.4 V
xinn Y_P A_N tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u ng={units/4} $ same as xinp
xtail tail G VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ unit devices
.ends ck625_stage

* tail gate filter, shared by the stages
xrg VBN gtail VSS rsil w=0.5u l=73u $ 1 kohm
xcg gtail VSS cap_cmim w=16u l=16u $ 0.4 pF holds the line against kicks from every tail in the tree

* root at the divider, word-clock tap beside it
xroot CK_P CK_N root_p root_n gtail HALF VDD VSS ck625_stage units=16

* branches, four lanes each
xleft lin_p lin_n left_p left_n gtail HALF VDD VSS ck625_stage units=20
xright rin_p rin_n right_p right_n gtail HALF VDD VSS ck625_stage units=20

* wire
rw0 root_p lin_p 12 $ wire estimate, 120 um
rw1 root_p rin_p 12 $ wire estimate, 120 um
rw2 root_p DIV_P 2 $ wire estimate, 20 um
rw3 left_p lt0_p 6 $ wire estimate, 60 um
rw4 lt0_p lf0_p 3 $ wire estimate, 30 um
rw5 lt0_p lf1_p 3 $ wire estimate, 30 um
rw6 left_p lt1_p 6 $ wire estimate, 60 um
rw7 lt1_p lf2_p 3 $ wire estimate, 30 um
rw8 lt1_p lf3_p 3 $ wire estimate, 30 um
rw9 right_p rt0_p 6 $ wire estimate, 60 um
rw10 rt0_p lf4_p 3 $ wire estimate, 30 um
rw11 rt0_p lf5_p 3 $ wire estimate, 30 um
rw12 right_p rt1_p 6 $ wire estimate, 60 um
rw13 rt1_p lf6_p 3 $ wire estimate, 30 um
rw14 rt1_p lf7_p 3 $ wire estimate, 30 um
rw15 root_n lin_n 12 $ wire estimate, 120 um
rw16 root_n rin_n 12 $ wire estimate, 120 um
rw17 root_n DIV_N 2 $ wire estimate, 20 um
rw18 left_n lt0_n 6 $ wire estimate, 60 um
rw19 lt0_n lf0_n 3 $ wire estimate, 30 um
rw20 lt0_n lf1_n 3 $ wire estimate, 30 um
rw21 left_n lt1_n 6 $ wire estimate, 60 um
rw22 lt1_n lf2_n 3 $ wire estimate, 30 um
rw23 lt1_n lf3_n 3 $ wire estimate, 30 um
rw24 right_n rt0_n 6 $ wire estimate, 60 um
rw25 rt0_n lf4_n 3 $ wire estimate, 30 um
rw26 rt0_n lf5_n 3 $ wire estimate, 30 um
rw27 right_n rt1_n 6 $ wire estimate, 60 um
rw28 rt1_n lf6_n 3 $ wire estimate, 30 um
rw29 rt1_n lf7_n 3 $ wire estimate, 30 um
rw30 lf0_p L0A_P 1 $ wire estimate, 10 um stub
rw31 lf0_p L0B_P 1 $ wire estimate, 10 um stub
rw32 lf1_p L1A_P 1 $ wire estimate, 10 um stub
rw33 lf1_p L1B_P 1 $ wire estimate, 10 um stub
rw34 lf2_p L2A_P 1 $ wire estimate, 10 um stub
rw35 lf2_p L2B_P 1 $ wire estimate, 10 um stub
rw36 lf3_p L3A_P 1 $ wire estimate, 10 um stub
rw37 lf3_p L3B_P 1 $ wire estimate, 10 um stub
rw38 lf4_p L4A_P 1 $ wire estimate, 10 um stub
rw39 lf4_p L4B_P 1 $ wire estimate, 10 um stub
rw40 lf5_p L5A_P 1 $ wire estimate, 10 um stub
rw41 lf5_p L5B_P 1 $ wire estimate, 10 um stub
rw42 lf6_p L6A_P 1 $ wire estimate, 10 um stub
rw43 lf6_p L6B_P 1 $ wire estimate, 10 um stub
rw44 lf7_p L7A_P 1 $ wire estimate, 10 um stub
rw45 lf7_p L7B_P 1 $ wire estimate, 10 um stub
rw46 lf0_n L0A_N 1 $ wire estimate, 10 um stub
rw47 lf0_n L0B_N 1 $ wire estimate, 10 um stub
rw48 lf1_n L1A_N 1 $ wire estimate, 10 um stub
rw49 lf1_n L1B_N 1 $ wire estimate, 10 um stub
rw50 lf2_n L2A_N 1 $ wire estimate, 10 um stub
rw51 lf2_n L2B_N 1 $ wire estimate, 10 um stub
rw52 lf3_n L3A_N 1 $ wire estimate, 10 um stub
rw53 lf3_n L3B_N 1 $ wire estimate, 10 um stub
rw54 lf4_n L4A_N 1 $ wire estimate, 10 um stub
rw55 lf4_n L4B_N 1 $ wire estimate, 10 um stub
rw56 lf5_n L5A_N 1 $ wire estimate, 10 um stub
rw57 lf5_n L5B_N 1 $ wire estimate, 10 um stub
rw58 lf6_n L6A_N 1 $ wire estimate, 10 um stub
rw59 lf6_n L6B_N 1 $ wire estimate, 10 um stub
rw60 lf7_n L7A_N 1 $ wire estimate, 10 um stub
rw61 lf7_n L7B_N 1 $ wire estimate, 10 um stub
cw_root_p root_p VSS 26f $ wire estimate
cw_lin_p lin_p VSS 13f $ wire estimate
cw_rin_p rin_p VSS 13f $ wire estimate
cw_div_p DIV_P VSS 3f $ wire estimate
cw_left_p left_p VSS 12f $ wire estimate
cw_right_p right_p VSS 12f $ wire estimate
cw_lt0_p lt0_p VSS 13f $ wire estimate
cw_lt1_p lt1_p VSS 13f $ wire estimate
cw_rt0_p rt0_p VSS 13f $ wire estimate
cw_rt1_p rt1_p VSS 13f $ wire estimate
cw_lf0_p lf0_p VSS 4f $ wire estimate
cw_lf1_p lf1_p VSS 4f $ wire estimate
cw_lf2_p lf2_p VSS 4f $ wire estimate
cw_lf3_p lf3_p VSS 4f $ wire estimate
cw_lf4_p lf4_p VSS 4f $ wire estimate
cw_lf5_p lf5_p VSS 4f $ wire estimate
cw_lf6_p lf6_p VSS 4f $ wire estimate
cw_lf7_p lf7_p VSS 4f $ wire estimate
cw_root_n root_n VSS 26f $ wire estimate
cw_lin_n lin_n VSS 13f $ wire estimate
cw_rin_n rin_n VSS 13f $ wire estimate
cw_div_n DIV_N VSS 3f $ wire estimate
cw_left_n left_n VSS 12f $ wire estimate
cw_right_n right_n VSS 12f $ wire estimate
cw_lt0_n lt0_n VSS 13f $ wire estimate
cw_lt1_n lt1_n VSS 13f $ wire estimate
cw_rt0_n rt0_n VSS 13f $ wire estimate
cw_rt1_n rt1_n VSS 13f $ wire estimate
cw_lf0_n lf0_n VSS 4f $ wire estimate
cw_lf1_n lf1_n VSS 4f $ wire estimate
cw_lf2_n lf2_n VSS 4f $ wire estimate
cw_lf3_n lf3_n VSS 4f $ wire estimate
cw_lf4_n lf4_n VSS 4f $ wire estimate
cw_lf5_n lf5_n VSS 4f $ wire estimate
cw_lf6_n lf6_n VSS 4f $ wire estimate
cw_lf7_n lf7_n VSS 4f $ wire estimate
cw_l0a_p L0A_P VSS 2f $ wire estimate
cw_l0b_p L0B_P VSS 2f $ wire estimate
cw_l1a_p L1A_P VSS 2f $ wire estimate
cw_l1b_p L1B_P VSS 2f $ wire estimate
cw_l2a_p L2A_P VSS 2f $ wire estimate
cw_l2b_p L2B_P VSS 2f $ wire estimate
cw_l3a_p L3A_P VSS 2f $ wire estimate
cw_l3b_p L3B_P VSS 2f $ wire estimate
cw_l4a_p L4A_P VSS 2f $ wire estimate
cw_l4b_p L4B_P VSS 2f $ wire estimate
cw_l5a_p L5A_P VSS 2f $ wire estimate
cw_l5b_p L5B_P VSS 2f $ wire estimate
cw_l6a_p L6A_P VSS 2f $ wire estimate
cw_l6b_p L6B_P VSS 2f $ wire estimate
cw_l7a_p L7A_P VSS 2f $ wire estimate
cw_l7b_p L7B_P VSS 2f $ wire estimate
cw_l0a_n L0A_N VSS 2f $ wire estimate
cw_l0b_n L0B_N VSS 2f $ wire estimate
cw_l1a_n L1A_N VSS 2f $ wire estimate
cw_l1b_n L1B_N VSS 2f $ wire estimate
cw_l2a_n L2A_N VSS 2f $ wire estimate
cw_l2b_n L2B_N VSS 2f $ wire estimate
cw_l3a_n L3A_N VSS 2f $ wire estimate
cw_l3b_n L3B_N VSS 2f $ wire estimate
cw_l4a_n L4A_N VSS 2f $ wire estimate
cw_l4b_n L4B_N VSS 2f $ wire estimate
cw_l5a_n L5A_N VSS 2f $ wire estimate
cw_l5b_n L5B_N VSS 2f $ wire estimate
cw_l6a_n L6A_N VSS 2f $ wire estimate
cw_l6b_n L6B_N VSS 2f $ wire estimate
cw_l7a_n L7A_N VSS 2f $ wire estimate
cw_l7b_n L7B_N VSS 2f $ wire estimate
.ends tx_ck625tree
