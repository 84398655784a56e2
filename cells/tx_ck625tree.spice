.subckt tx_ck625tree QA_P QA_N L0A_P L0A_N L0B_P L0B_N L1A_P L1A_N L1B_P L1B_N L2A_P L2A_N L2B_P L2B_N L3A_P L3A_N L3B_P L3B_N L4A_P L4A_N L4B_P L4B_N L5A_P L5A_N L5B_P L5B_N L6A_P L6A_N L6B_P L6B_N L7A_P L7A_N L7B_P L7B_N DIV_P DIV_N EN VDD VSS

* The converter has no enable and draws up to 0.85 mA, so its supply is switched off with
* EN = 0 to meet the idle budget, and its outputs are clamped low for the inverters behind it.
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ static logic
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static logic
xhead vconv enb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ about 50 ohm, 40 mV at the converter's 0.85 mA
xdecap vconv VSS cap_cmim w=18u l=18u $ 0.5 pF carries the converter's switching current
xclampt y enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds the unpowered output low
xclampc yb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as xclampt

* converter
xconv QA_P QA_N y yb vconv VSS cml2cmos

* true sense, from yb
xroottn rt yb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xroottp rt yb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbltn olt blt VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 8 leaf inputs
xbltp olt blt VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbrtn ort brt VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 8 leaf inputs
xbrtp ort brt VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0atn L0A_P li0t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0atp L0A_P li0t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf0btn L0B_P li0t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0btp L0B_P li0t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1atn L1A_P li1t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1atp L1A_P li1t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1btn L1B_P li1t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1btp L1B_P li1t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2atn L2A_P li2t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2atp L2A_P li2t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2btn L2B_P li2t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2btp L2B_P li2t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3atn L3A_P li3t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3atp L3A_P li3t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3btn L3B_P li3t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3btp L3B_P li3t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4atn L4A_P li4t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4atp L4A_P li4t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4btn L4B_P li4t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4btp L4B_P li4t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5atn L5A_P li5t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5atp L5A_P li5t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5btn L5B_P li5t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5btp L5B_P li5t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6atn L6A_P li6t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6atp L6A_P li6t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6btn L6B_P li6t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6btp L6B_P li6t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7atn L7A_P li7t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7atp L7A_P li7t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7btn L7B_P li7t VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7btp L7B_P li7t VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xdiv1tn dmt dit VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ stands in for a branch stage in delay
xdiv1tp dmt dit VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xdiv2tn DIV_P dmt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the flip-flop clock pin
xdiv2tp DIV_P dmt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* complement, from y
xrootcn rc y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xrootcp rc y VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xblcn olc blc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 8 leaf inputs
xblcp olc blc VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbrcn orc brc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 8 leaf inputs
xbrcp orc brc VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0acn L0A_N li0c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0acp L0A_N li0c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf0bcn L0B_N li0c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0bcp L0B_N li0c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1acn L1A_N li1c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1acp L1A_N li1c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1bcn L1B_N li1c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1bcp L1B_N li1c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2acn L2A_N li2c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2acp L2A_N li2c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2bcn L2B_N li2c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2bcp L2B_N li2c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3acn L3A_N li3c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3acp L3A_N li3c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3bcn L3B_N li3c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3bcp L3B_N li3c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4acn L4A_N li4c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4acp L4A_N li4c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4bcn L4B_N li4c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4bcp L4B_N li4c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5acn L5A_N li5c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5acp L5A_N li5c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5bcn L5B_N li5c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5bcp L5B_N li5c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6acn L6A_N li6c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6acp L6A_N li6c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6bcn L6B_N li6c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6bcp L6B_N li6c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7acn L7A_N li7c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7acp L7A_N li7c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7bcn L7B_N li7c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7bcp L7B_N li7c VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xdiv1cn dmc dic VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ stands in for a branch stage in delay
xdiv1cp dmc dic VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xdiv2cn DIV_N dmc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the flip-flop clock pin
xdiv2cp DIV_N dmc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* wire
rw0 rt blt 12 $ wire estimate, 120 um
rw1 rt brt 12 $ wire estimate, 120 um
rw2 olt tl0t 6 $ wire estimate, 60 um
rw3 tl0t li0t 3 $ wire estimate, 30 um
rw4 tl0t li1t 3 $ wire estimate, 30 um
rw5 olt tl1t 6 $ wire estimate, 60 um
rw6 tl1t li2t 3 $ wire estimate, 30 um
rw7 tl1t li3t 3 $ wire estimate, 30 um
rw8 ort tr0t 6 $ wire estimate, 60 um
rw9 tr0t li4t 3 $ wire estimate, 30 um
rw10 tr0t li5t 3 $ wire estimate, 30 um
rw11 ort tr1t 6 $ wire estimate, 60 um
rw12 tr1t li6t 3 $ wire estimate, 30 um
rw13 tr1t li7t 3 $ wire estimate, 30 um
rw14 rt dit 2 $ wire estimate, 20 um
rw15 rc blc 12 $ wire estimate, 120 um
rw16 rc brc 12 $ wire estimate, 120 um
rw17 olc tl0c 6 $ wire estimate, 60 um
rw18 tl0c li0c 3 $ wire estimate, 30 um
rw19 tl0c li1c 3 $ wire estimate, 30 um
rw20 olc tl1c 6 $ wire estimate, 60 um
rw21 tl1c li2c 3 $ wire estimate, 30 um
rw22 tl1c li3c 3 $ wire estimate, 30 um
rw23 orc tr0c 6 $ wire estimate, 60 um
rw24 tr0c li4c 3 $ wire estimate, 30 um
rw25 tr0c li5c 3 $ wire estimate, 30 um
rw26 orc tr1c 6 $ wire estimate, 60 um
rw27 tr1c li6c 3 $ wire estimate, 30 um
rw28 tr1c li7c 3 $ wire estimate, 30 um
rw29 rc dic 2 $ wire estimate, 20 um
cw_yb yb VSS 10f $ wire estimate
cw_rt rt VSS 26f $ wire estimate
cw_blt blt VSS 13f $ wire estimate
cw_brt brt VSS 13f $ wire estimate
cw_olt olt VSS 12f $ wire estimate
cw_tl0t tl0t VSS 13f $ wire estimate
cw_li0t li0t VSS 4f $ wire estimate
cw_l0a_p L0A_P VSS 4f $ wire estimate
cw_l0b_p L0B_P VSS 4f $ wire estimate
cw_li1t li1t VSS 4f $ wire estimate
cw_l1a_p L1A_P VSS 4f $ wire estimate
cw_l1b_p L1B_P VSS 4f $ wire estimate
cw_tl1t tl1t VSS 13f $ wire estimate
cw_li2t li2t VSS 4f $ wire estimate
cw_l2a_p L2A_P VSS 4f $ wire estimate
cw_l2b_p L2B_P VSS 4f $ wire estimate
cw_li3t li3t VSS 4f $ wire estimate
cw_l3a_p L3A_P VSS 4f $ wire estimate
cw_l3b_p L3B_P VSS 4f $ wire estimate
cw_ort ort VSS 12f $ wire estimate
cw_tr0t tr0t VSS 13f $ wire estimate
cw_li4t li4t VSS 4f $ wire estimate
cw_l4a_p L4A_P VSS 4f $ wire estimate
cw_l4b_p L4B_P VSS 4f $ wire estimate
cw_li5t li5t VSS 4f $ wire estimate
cw_l5a_p L5A_P VSS 4f $ wire estimate
cw_l5b_p L5B_P VSS 4f $ wire estimate
cw_tr1t tr1t VSS 13f $ wire estimate
cw_li6t li6t VSS 4f $ wire estimate
cw_l6a_p L6A_P VSS 4f $ wire estimate
cw_l6b_p L6B_P VSS 4f $ wire estimate
cw_li7t li7t VSS 4f $ wire estimate
cw_l7a_p L7A_P VSS 4f $ wire estimate
cw_l7b_p L7B_P VSS 4f $ wire estimate
cw_dit dit VSS 3f $ wire estimate
cw_dmt dmt VSS 2f $ wire estimate
cw_div_p DIV_P VSS 10f $ wire estimate
cw_y y VSS 10f $ wire estimate
cw_rc rc VSS 26f $ wire estimate
cw_blc blc VSS 13f $ wire estimate
cw_brc brc VSS 13f $ wire estimate
cw_olc olc VSS 12f $ wire estimate
cw_tl0c tl0c VSS 13f $ wire estimate
cw_li0c li0c VSS 4f $ wire estimate
cw_l0a_n L0A_N VSS 4f $ wire estimate
cw_l0b_n L0B_N VSS 4f $ wire estimate
cw_li1c li1c VSS 4f $ wire estimate
cw_l1a_n L1A_N VSS 4f $ wire estimate
cw_l1b_n L1B_N VSS 4f $ wire estimate
cw_tl1c tl1c VSS 13f $ wire estimate
cw_li2c li2c VSS 4f $ wire estimate
cw_l2a_n L2A_N VSS 4f $ wire estimate
cw_l2b_n L2B_N VSS 4f $ wire estimate
cw_li3c li3c VSS 4f $ wire estimate
cw_l3a_n L3A_N VSS 4f $ wire estimate
cw_l3b_n L3B_N VSS 4f $ wire estimate
cw_orc orc VSS 12f $ wire estimate
cw_tr0c tr0c VSS 13f $ wire estimate
cw_li4c li4c VSS 4f $ wire estimate
cw_l4a_n L4A_N VSS 4f $ wire estimate
cw_l4b_n L4B_N VSS 4f $ wire estimate
cw_li5c li5c VSS 4f $ wire estimate
cw_l5a_n L5A_N VSS 4f $ wire estimate
cw_l5b_n L5B_N VSS 4f $ wire estimate
cw_tr1c tr1c VSS 13f $ wire estimate
cw_li6c li6c VSS 4f $ wire estimate
cw_l6a_n L6A_N VSS 4f $ wire estimate
cw_l6b_n L6B_N VSS 4f $ wire estimate
cw_li7c li7c VSS 4f $ wire estimate
cw_l7a_n L7A_N VSS 4f $ wire estimate
cw_l7b_n L7B_N VSS 4f $ wire estimate
cw_dic dic VSS 3f $ wire estimate
cw_dmc dmc VSS 2f $ wire estimate
cw_div_n DIV_N VSS 10f $ wire estimate
.ends tx_ck625tree
