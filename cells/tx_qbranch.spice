.subckt tx_qbranch CK_P CK_N REP_P REP_N HALF VBN VDD VSS

.subckt qbranch_stage A_P A_N Y_P Y_N G HALF VDD VSS params: units=24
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
.ends qbranch_stage

* tail gate filter, shared by the stages
xrg VBN gtail VSS rsil w=0.5u l=73u $ 1 kohm
xcg gtail VSS cap_cmim w=16u l=16u $ 0.4 pF holds the line against kicks from every tail in the tree

* root and branch, as on the I tree
xroot CK_P CK_N root_p root_n gtail HALF VDD VSS qbranch_stage units=16
xbranch bin_p bin_n branch_p branch_n gtail HALF VDD VSS qbranch_stage units=16

* The loads that the I tree has and this branch lacks (its second branch, the divider and three
* lanes) are NMOS gate capacitors of the same input capacitance. Gate oxide tracks the real
* inputs over corners, where cmim dummies left the branch 8 ps late at slow.
xdbranchp VSS dbranch_p VSS VSS sg13_lv_nmos w=17.5u l=0.13u ng=4 $ as the input of a 16-unit stage
xddivp VSS ddiv_p VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ as the input of mcml_ckbuf
xdlane1p VSS dlane1_p VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdlane2p VSS dlane2_p VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdlane3p VSS dlane3_p VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdbranchn VSS dbranch_n VSS VSS sg13_lv_nmos w=17.5u l=0.13u ng=4 $ same as xdbranchp
xddivn VSS ddiv_n VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdlane1n VSS dlane1_n VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdlane2n VSS dlane2_n VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp
xdlane3n VSS dlane3_n VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=3 $ same as xddivp

* wire
rw0 root_p bin_p 12 $ wire estimate, 120 um
rw1 root_p dbranch_p 12 $ wire estimate, 120 um
rw2 root_p ddiv_p 2 $ wire estimate, 20 um
rw3 branch_p bt0_p 6 $ wire estimate, 60 um
rw4 branch_p bt1_p 6 $ wire estimate, 60 um
rw5 bt0_p REP_P 3 $ wire estimate, 30 um
rw6 bt0_p dlane1_p 3 $ wire estimate, 30 um
rw7 bt1_p dlane2_p 3 $ wire estimate, 30 um
rw8 bt1_p dlane3_p 3 $ wire estimate, 30 um
rw9 root_n bin_n 12 $ wire estimate, 120 um
rw10 root_n dbranch_n 12 $ wire estimate, 120 um
rw11 root_n ddiv_n 2 $ wire estimate, 20 um
rw12 branch_n bt0_n 6 $ wire estimate, 60 um
rw13 branch_n bt1_n 6 $ wire estimate, 60 um
rw14 bt0_n REP_N 3 $ wire estimate, 30 um
rw15 bt0_n dlane1_n 3 $ wire estimate, 30 um
rw16 bt1_n dlane2_n 3 $ wire estimate, 30 um
rw17 bt1_n dlane3_n 3 $ wire estimate, 30 um
cw_ck_p CK_P VSS 10f $ wire estimate
cw_root_p root_p VSS 26f $ wire estimate
cw_bin_p bin_p VSS 13f $ wire estimate
cw_dbranch_p dbranch_p VSS 13f $ wire estimate
cw_ddiv_p ddiv_p VSS 3f $ wire estimate
cw_branch_p branch_p VSS 12f $ wire estimate
cw_bt0_p bt0_p VSS 13f $ wire estimate
cw_bt1_p bt1_p VSS 13f $ wire estimate
cw_rep_p REP_P VSS 4f $ wire estimate
cw_dlane1_p dlane1_p VSS 4f $ wire estimate
cw_dlane2_p dlane2_p VSS 4f $ wire estimate
cw_dlane3_p dlane3_p VSS 4f $ wire estimate
cw_ck_n CK_N VSS 10f $ wire estimate
cw_root_n root_n VSS 26f $ wire estimate
cw_bin_n bin_n VSS 13f $ wire estimate
cw_dbranch_n dbranch_n VSS 13f $ wire estimate
cw_ddiv_n ddiv_n VSS 3f $ wire estimate
cw_branch_n branch_n VSS 12f $ wire estimate
cw_bt0_n bt0_n VSS 13f $ wire estimate
cw_bt1_n bt1_n VSS 13f $ wire estimate
cw_rep_n REP_N VSS 4f $ wire estimate
cw_dlane1_n dlane1_n VSS 4f $ wire estimate
cw_dlane2_n dlane2_n VSS 4f $ wire estimate
cw_dlane3_n dlane3_n VSS 4f $ wire estimate
.ends tx_qbranch
