.subckt cml2cmos A_P A_N Y YB EN VDD VSS

* enable
XMenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMbias_off bias ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds the tail off in idle

* The folded nodes are parked in opposite states in idle (Y low, YB high), which the weak
* cross-coupled pair also holds, so no stage fights another.
XMpark_p stage_p ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
XMpark_n stage_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static

* local bias
XMref bias ENB VDD VDD sg13_lv_pmos w=0.5u l=0.8u $ on while EN = 1, acts as the reference resistor
XMdiode bias bias VSS VSS sg13_lv_nmos w=1u l=0.5u $ 1:6 to the tail keeps the reference branch small
XMtail tail bias VSS VSS sg13_lv_nmos w=6u l=0.5u $ about 120 uA at typ

* input pair and diode loads
XMin_n left A_N tail VSS sg13_lv_nmos w=4u l=0.13u $ 0.55 V steers the whole tail
XMin_p right A_P tail VSS sg13_lv_nmos w=4u l=0.13u $ 0.55 V steers the whole tail
XMload_left left left VDD VDD sg13_lv_pmos w=2u l=0.13u $ diode, mirror pole well above 1.25 GHz
XMload_right right right VDD VDD sg13_lv_pmos w=2u l=0.13u $ diode, mirror pole well above 1.25 GHz

* rail-to-rail folding
XMup_p stage_p right VDD VDD sg13_lv_pmos w=2u l=0.13u $ 1:1 copy of the right branch
XMfold_left fold_left left VDD VDD sg13_lv_pmos w=2u l=0.13u $ 1:1 copy of the left branch
XMfold_left_diode fold_left fold_left VSS VSS sg13_lv_nmos w=1u l=0.13u $ diode, matched to the pull-down
XMdown_p stage_p fold_left VSS VSS sg13_lv_nmos w=1u l=0.13u $ 1:1 with its diode
XMup_n stage_n left VDD VDD sg13_lv_pmos w=2u l=0.13u $ 1:1 copy of the left branch
XMfold_right fold_right right VDD VDD sg13_lv_pmos w=2u l=0.13u $ 1:1 copy of the right branch
XMfold_right_diode fold_right fold_right VSS VSS sg13_lv_nmos w=1u l=0.13u $ diode, matched to the pull-down
XMdown_n stage_n fold_right VSS VSS sg13_lv_nmos w=1u l=0.13u $ 1:1 with its diode

* first inverters
XMinv_p_n mid_n stage_p VSS VSS sg13_lv_nmos w=1u l=0.13u $ sized to the tail current and the output gates
XMinv_p_p mid_n stage_p VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for a mid-rail threshold
XMinv_n_n mid_p stage_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ sized to the tail current and the output gates
XMinv_n_p mid_p stage_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for a mid-rail threshold

* skew correction
XMcross_a_n mid_p mid_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak, pulls the two senses together without latching
XMcross_a_p mid_p mid_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ weak, pulls the two senses together without latching
XMcross_b_n mid_n mid_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak, pulls the two senses together without latching
XMcross_b_p mid_n mid_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ weak, pulls the two senses together without latching

* output inverters
XMout_y_n Y mid_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives about 50 fF at 1.25 GHz
XMout_y_p Y mid_n VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ short of twice the NMOS, to offset the slower fold path
XMout_yb_n YB mid_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives about 50 fF at 1.25 GHz
XMout_yb_p YB mid_p VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ short of twice the NMOS, to offset the slower fold path

Cstage_p stage_p VSS 1f $ wire estimate
Cstage_n stage_n VSS 1f $ wire estimate
Cmid_p mid_p VSS 1f $ wire estimate
Cmid_n mid_n VSS 1f $ wire estimate
.ends
