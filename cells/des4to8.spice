.subckt des4to8 A0 A1 A2 A3 CK CKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* clock phases
XMhigh_n phase_high CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ twenty latch gates, about 35 fF
XMhigh_p phase_high CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
XMlow_n phase_low CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ twenty latch gates, about 35 fF
XMlow_p phase_low CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

* phase alignment
* this pair pulls phase_low into step with phase_high, because CK also carries the eight word flip-flops and lags CKB
XMalign_an phase_high phase_low VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ as strong as the clock driver, so the two phases cross together
XMalign_ap phase_high phase_low VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as strong as the clock driver, so the two phases cross together
XMalign_bn phase_low phase_high VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ as strong as the clock driver, so the two phases cross together
XMalign_bp phase_low phase_high VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as strong as the clock driver, so the two phases cross together
Chigh phase_high VSS 8f $ wire estimate, clock spine over four slices
Clow phase_low VSS 8f $ wire estimate, clock spine over four slices

* A0 sampled at the CK rise, to Q0
XMrise_master0_tn rise_master0 phase_low A0 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_master0_tp rise_master0 phase_high A0 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master0_in rise_master0_b rise_master0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_master0_ip rise_master0_b rise_master0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master0_fn rise_master0 rise_master0_b rise_master0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master0_fnc rise_master0_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master0_fp rise_master0 rise_master0_b rise_master0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_master0_fpc rise_master0_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave0_tn rise_slave0 phase_high rise_master0_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_slave0_tp rise_slave0 phase_low rise_master0_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave0_in rise_slave0_b rise_slave0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_slave0_ip rise_slave0_b rise_slave0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave0_fn rise_slave0 rise_slave0_b rise_slave0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave0_fnc rise_slave0_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave0_fp rise_slave0 rise_slave0_b rise_slave0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave0_fpc rise_slave0_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime0_tn rise_retime0 phase_low rise_slave0_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_retime0_tp rise_retime0 phase_high rise_slave0_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime0_in rise_retime0_b rise_retime0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_retime0_ip rise_retime0_b rise_retime0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime0_fn rise_retime0 rise_retime0_b rise_retime0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime0_fnc rise_retime0_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime0_fp rise_retime0 rise_retime0_b rise_retime0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime0_fpc rise_retime0_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout0_n Q0 rise_retime0_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout0_p Q0 rise_retime0_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A0 sampled at the CK fall, to Q4
XMfall_master0_tn fall_master0 phase_high A0 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_master0_tp fall_master0 phase_low A0 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master0_in fall_master0_b fall_master0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_master0_ip fall_master0_b fall_master0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master0_fn fall_master0 fall_master0_b fall_master0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master0_fnc fall_master0_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master0_fp fall_master0 fall_master0_b fall_master0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_master0_fpc fall_master0_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave0_tn fall_slave0 phase_low fall_master0_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_slave0_tp fall_slave0 phase_high fall_master0_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave0_in fall_slave0_b fall_slave0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_slave0_ip fall_slave0_b fall_slave0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave0_fn fall_slave0 fall_slave0_b fall_slave0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave0_fnc fall_slave0_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave0_fp fall_slave0 fall_slave0_b fall_slave0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave0_fpc fall_slave0_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout4_n Q4 fall_slave0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout4_p Q4 fall_slave0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A1 sampled at the CK rise, to Q1
XMrise_master1_tn rise_master1 phase_low A1 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_master1_tp rise_master1 phase_high A1 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master1_in rise_master1_b rise_master1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_master1_ip rise_master1_b rise_master1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master1_fn rise_master1 rise_master1_b rise_master1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master1_fnc rise_master1_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master1_fp rise_master1 rise_master1_b rise_master1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_master1_fpc rise_master1_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave1_tn rise_slave1 phase_high rise_master1_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_slave1_tp rise_slave1 phase_low rise_master1_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave1_in rise_slave1_b rise_slave1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_slave1_ip rise_slave1_b rise_slave1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave1_fn rise_slave1 rise_slave1_b rise_slave1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave1_fnc rise_slave1_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave1_fp rise_slave1 rise_slave1_b rise_slave1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave1_fpc rise_slave1_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime1_tn rise_retime1 phase_low rise_slave1_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_retime1_tp rise_retime1 phase_high rise_slave1_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime1_in rise_retime1_b rise_retime1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_retime1_ip rise_retime1_b rise_retime1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime1_fn rise_retime1 rise_retime1_b rise_retime1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime1_fnc rise_retime1_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime1_fp rise_retime1 rise_retime1_b rise_retime1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime1_fpc rise_retime1_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout1_n Q1 rise_retime1_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout1_p Q1 rise_retime1_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A1 sampled at the CK fall, to Q5
XMfall_master1_tn fall_master1 phase_high A1 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_master1_tp fall_master1 phase_low A1 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master1_in fall_master1_b fall_master1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_master1_ip fall_master1_b fall_master1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master1_fn fall_master1 fall_master1_b fall_master1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master1_fnc fall_master1_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master1_fp fall_master1 fall_master1_b fall_master1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_master1_fpc fall_master1_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave1_tn fall_slave1 phase_low fall_master1_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_slave1_tp fall_slave1 phase_high fall_master1_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave1_in fall_slave1_b fall_slave1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_slave1_ip fall_slave1_b fall_slave1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave1_fn fall_slave1 fall_slave1_b fall_slave1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave1_fnc fall_slave1_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave1_fp fall_slave1 fall_slave1_b fall_slave1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave1_fpc fall_slave1_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout5_n Q5 fall_slave1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout5_p Q5 fall_slave1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A2 sampled at the CK rise, to Q2
XMrise_master2_tn rise_master2 phase_low A2 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_master2_tp rise_master2 phase_high A2 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master2_in rise_master2_b rise_master2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_master2_ip rise_master2_b rise_master2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master2_fn rise_master2 rise_master2_b rise_master2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master2_fnc rise_master2_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master2_fp rise_master2 rise_master2_b rise_master2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_master2_fpc rise_master2_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave2_tn rise_slave2 phase_high rise_master2_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_slave2_tp rise_slave2 phase_low rise_master2_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave2_in rise_slave2_b rise_slave2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_slave2_ip rise_slave2_b rise_slave2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave2_fn rise_slave2 rise_slave2_b rise_slave2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave2_fnc rise_slave2_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave2_fp rise_slave2 rise_slave2_b rise_slave2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave2_fpc rise_slave2_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime2_tn rise_retime2 phase_low rise_slave2_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_retime2_tp rise_retime2 phase_high rise_slave2_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime2_in rise_retime2_b rise_retime2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_retime2_ip rise_retime2_b rise_retime2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime2_fn rise_retime2 rise_retime2_b rise_retime2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime2_fnc rise_retime2_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime2_fp rise_retime2 rise_retime2_b rise_retime2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime2_fpc rise_retime2_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout2_n Q2 rise_retime2_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout2_p Q2 rise_retime2_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A2 sampled at the CK fall, to Q6
XMfall_master2_tn fall_master2 phase_high A2 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_master2_tp fall_master2 phase_low A2 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master2_in fall_master2_b fall_master2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_master2_ip fall_master2_b fall_master2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master2_fn fall_master2 fall_master2_b fall_master2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master2_fnc fall_master2_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master2_fp fall_master2 fall_master2_b fall_master2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_master2_fpc fall_master2_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave2_tn fall_slave2 phase_low fall_master2_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_slave2_tp fall_slave2 phase_high fall_master2_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave2_in fall_slave2_b fall_slave2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_slave2_ip fall_slave2_b fall_slave2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave2_fn fall_slave2 fall_slave2_b fall_slave2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave2_fnc fall_slave2_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave2_fp fall_slave2 fall_slave2_b fall_slave2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave2_fpc fall_slave2_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout6_n Q6 fall_slave2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout6_p Q6 fall_slave2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A3 sampled at the CK rise, to Q3
XMrise_master3_tn rise_master3 phase_low A3 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_master3_tp rise_master3 phase_high A3 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master3_in rise_master3_b rise_master3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_master3_ip rise_master3_b rise_master3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_master3_fn rise_master3 rise_master3_b rise_master3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master3_fnc rise_master3_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_master3_fp rise_master3 rise_master3_b rise_master3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_master3_fpc rise_master3_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave3_tn rise_slave3 phase_high rise_master3_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_slave3_tp rise_slave3 phase_low rise_master3_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave3_in rise_slave3_b rise_slave3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_slave3_ip rise_slave3_b rise_slave3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_slave3_fn rise_slave3 rise_slave3_b rise_slave3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave3_fnc rise_slave3_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave3_fp rise_slave3 rise_slave3_b rise_slave3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_slave3_fpc rise_slave3_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime3_tn rise_retime3 phase_low rise_slave3_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMrise_retime3_tp rise_retime3 phase_high rise_slave3_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime3_in rise_retime3_b rise_retime3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMrise_retime3_ip rise_retime3_b rise_retime3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMrise_retime3_fn rise_retime3 rise_retime3_b rise_retime3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime3_fnc rise_retime3_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime3_fp rise_retime3 rise_retime3_b rise_retime3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMrise_retime3_fpc rise_retime3_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout3_n Q3 rise_retime3_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout3_p Q3 rise_retime3_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* A3 sampled at the CK fall, to Q7
XMfall_master3_tn fall_master3 phase_high A3 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_master3_tp fall_master3 phase_low A3 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master3_in fall_master3_b fall_master3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_master3_ip fall_master3_b fall_master3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_master3_fn fall_master3 fall_master3_b fall_master3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master3_fnc fall_master3_fn phase_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_master3_fp fall_master3 fall_master3_b fall_master3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_master3_fpc fall_master3_fp phase_high VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave3_tn fall_slave3 phase_low fall_master3_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMfall_slave3_tp fall_slave3 phase_high fall_master3_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave3_in fall_slave3_b fall_slave3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMfall_slave3_ip fall_slave3_b fall_slave3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfall_slave3_fn fall_slave3 fall_slave3_b fall_slave3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave3_fnc fall_slave3_fn phase_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave3_fp fall_slave3 fall_slave3_b fall_slave3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfall_slave3_fpc fall_slave3_fp phase_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMout7_n Q7 fall_slave3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ kit flip-flop D pin and 30 um of wire
XMout7_p Q7 fall_slave3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
.ends des4to8
