.subckt ser8to4 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB O0_P O0_N O1_P O1_N O2_P O2_N O3_P O3_N VDD VSS

* first-latch clock from CK
XMlatch_b_n latch_b CK VSS VSS sg13_lv_nmos w=1u l=0.13u $ the CK pin also drives eight launch flip-flops, so keep it light
XMlatch_b_p latch_b CK VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMlatch_n latch latch_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ eight latch gates, about 8 fF
XMlatch_p latch latch_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
Clatch latch VSS 5f $ wire estimate
Clatch_b latch_b VSS 5f $ wire estimate

* selector clock from CKB
* the selectors and the second latches take their clock from CKB, because the kit flip-flop drives Q_N one inverter
* ahead of Q and Q also carries the eight launch flip-flops. The second latches then close well before D4 to D7 move.
XMsecond_n show_second CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ sixteen selector gates, eight latch gates and the next stage, about 40 fF
XMsecond_p show_second CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the NMOS for equal edges
XMfirst_n show_first show_second VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ sixteen selector gates and eight latch gates, about 35 fF
XMfirst_p show_first show_second VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the NMOS for equal edges
Cshow_second show_second VSS 8f $ wire estimate, spine over four slices
Cshow_first show_first VSS 8f $ wire estimate, spine over four slices

* slice 0, D0 held while CK low
XMfirst0_tn first0 latch D0 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMfirst0_tp first0 latch_b D0 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMfirst0_in first0_b first0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMfirst0_ip first0_b first0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfirst0_fn first0 first0_b first0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst0_fnc first0_fn latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst0_fp first0 first0_b first0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfirst0_fpc first0_fp latch VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 0, D4 held while CK high
XMsecond0_tn second0 show_first D4 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMsecond0_tp second0 show_second D4 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMsecond0_in second0_b second0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMsecond0_ip second0_b second0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMsecond0_fn second0 second0_b second0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond0_fnc second0_fn show_second VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond0_fp second0 second0_b second0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMsecond0_fpc second0_fp show_first VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 0 selector
XMselect_first0_p_down pick0_p show_first select_first0_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first0_p_down_data select_first0_p_d first0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first0_p_up pick0_p show_second select_first0_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first0_p_up_data select_first0_p_u first0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second0_p_down pick0_p show_second select_second0_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second0_p_down_data select_second0_p_d second0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second0_p_up pick0_p show_first select_second0_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second0_p_up_data select_second0_p_u second0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first0_n_down pick0_n show_first select_first0_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first0_n_down_data select_first0_n_d first0_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first0_n_up pick0_n show_second select_first0_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first0_n_up_data select_first0_n_u first0_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second0_n_down pick0_n show_second select_second0_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second0_n_down_data select_second0_n_d second0_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second0_n_up pick0_n show_first select_second0_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second0_n_up_data select_second0_n_u second0_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMout0_pn O0_P pick0_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout0_pp O0_P pick0_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
XMout0_nn O0_N pick0_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout0_np O0_N pick0_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
Cpick0_p pick0_p VSS 1f $ wire estimate
Cpick0_n pick0_n VSS 1f $ wire estimate

* slice 1, D1 held while CK low
XMfirst1_tn first1 latch D1 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMfirst1_tp first1 latch_b D1 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMfirst1_in first1_b first1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMfirst1_ip first1_b first1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfirst1_fn first1 first1_b first1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst1_fnc first1_fn latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst1_fp first1 first1_b first1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfirst1_fpc first1_fp latch VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 1, D5 held while CK high
XMsecond1_tn second1 show_first D5 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMsecond1_tp second1 show_second D5 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMsecond1_in second1_b second1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMsecond1_ip second1_b second1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMsecond1_fn second1 second1_b second1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond1_fnc second1_fn show_second VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond1_fp second1 second1_b second1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMsecond1_fpc second1_fp show_first VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 1 selector
XMselect_first1_p_down pick1_p show_first select_first1_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first1_p_down_data select_first1_p_d first1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first1_p_up pick1_p show_second select_first1_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first1_p_up_data select_first1_p_u first1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second1_p_down pick1_p show_second select_second1_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second1_p_down_data select_second1_p_d second1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second1_p_up pick1_p show_first select_second1_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second1_p_up_data select_second1_p_u second1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first1_n_down pick1_n show_first select_first1_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first1_n_down_data select_first1_n_d first1_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first1_n_up pick1_n show_second select_first1_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first1_n_up_data select_first1_n_u first1_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second1_n_down pick1_n show_second select_second1_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second1_n_down_data select_second1_n_d second1_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second1_n_up pick1_n show_first select_second1_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second1_n_up_data select_second1_n_u second1_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMout1_pn O1_P pick1_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout1_pp O1_P pick1_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
XMout1_nn O1_N pick1_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout1_np O1_N pick1_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
Cpick1_p pick1_p VSS 1f $ wire estimate
Cpick1_n pick1_n VSS 1f $ wire estimate

* slice 2, D2 held while CK low
XMfirst2_tn first2 latch D2 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMfirst2_tp first2 latch_b D2 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMfirst2_in first2_b first2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMfirst2_ip first2_b first2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfirst2_fn first2 first2_b first2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst2_fnc first2_fn latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst2_fp first2 first2_b first2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfirst2_fpc first2_fp latch VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 2, D6 held while CK high
XMsecond2_tn second2 show_first D6 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMsecond2_tp second2 show_second D6 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMsecond2_in second2_b second2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMsecond2_ip second2_b second2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMsecond2_fn second2 second2_b second2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond2_fnc second2_fn show_second VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond2_fp second2 second2_b second2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMsecond2_fpc second2_fp show_first VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 2 selector
XMselect_first2_p_down pick2_p show_first select_first2_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first2_p_down_data select_first2_p_d first2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first2_p_up pick2_p show_second select_first2_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first2_p_up_data select_first2_p_u first2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second2_p_down pick2_p show_second select_second2_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second2_p_down_data select_second2_p_d second2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second2_p_up pick2_p show_first select_second2_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second2_p_up_data select_second2_p_u second2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first2_n_down pick2_n show_first select_first2_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first2_n_down_data select_first2_n_d first2_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first2_n_up pick2_n show_second select_first2_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first2_n_up_data select_first2_n_u first2_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second2_n_down pick2_n show_second select_second2_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second2_n_down_data select_second2_n_d second2_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second2_n_up pick2_n show_first select_second2_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second2_n_up_data select_second2_n_u second2_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMout2_pn O2_P pick2_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout2_pp O2_P pick2_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
XMout2_nn O2_N pick2_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout2_np O2_N pick2_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
Cpick2_p pick2_p VSS 1f $ wire estimate
Cpick2_n pick2_n VSS 1f $ wire estimate

* slice 3, D3 held while CK low
XMfirst3_tn first3 latch D3 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMfirst3_tp first3 latch_b D3 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMfirst3_in first3_b first3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMfirst3_ip first3_b first3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMfirst3_fn first3 first3_b first3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst3_fnc first3_fn latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMfirst3_fp first3 first3_b first3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMfirst3_fpc first3_fp latch VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 3, D7 held while CK high
XMsecond3_tn second3 show_first D7 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, sized for 625 Mb/s into one inverter
XMsecond3_tp second3 show_second D7 VDD sg13_lv_pmos w=1u l=0.13u $ input gate, twice the NMOS
XMsecond3_in second3_b second3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum for the selector gates it drives
XMsecond3_ip second3_b second3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMsecond3_fn second3 second3_b second3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond3_fnc second3_fn show_second VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMsecond3_fp second3 second3_b second3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMsecond3_fpc second3_fp show_first VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* slice 3 selector
XMselect_first3_p_down pick3_p show_first select_first3_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first3_p_down_data select_first3_p_d first3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first3_p_up pick3_p show_second select_first3_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first3_p_up_data select_first3_p_u first3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second3_p_down pick3_p show_second select_second3_p_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second3_p_down_data select_second3_p_d second3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second3_p_up pick3_p show_first select_second3_p_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second3_p_up_data select_second3_p_u second3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first3_n_down pick3_n show_first select_first3_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first3_n_down_data select_first3_n_d first3_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_first3_n_up pick3_n show_second select_first3_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_first3_n_up_data select_first3_n_u first3_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second3_n_down pick3_n show_second select_second3_n_d VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second3_n_down_data select_second3_n_d second3_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked pair into the output inverter gate, about 10 fF
XMselect_second3_n_up pick3_n show_first select_second3_n_u VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMselect_second3_n_up_data select_second3_n_u second3_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMout3_pn O3_P pick3_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout3_pp O3_P pick3_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
XMout3_nn O3_N pick3_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives an mcml_mux2 data pair and 20 um of wire, about 15 fF
XMout3_np O3_N pick3_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
Cpick3_p pick3_p VSS 1f $ wire estimate
Cpick3_n pick3_n VSS 1f $ wire estimate
.ends ser8to4
