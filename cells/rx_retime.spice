.subckt rx_retime D0 D1 D2 D3 CK CKB Q0 Q1 Q2 Q3 VDD VSS

* Four flip-flops on CK625r_a, so that des4to8's inputs change on CMOS timing. Each QE bit is taken
* one period after the edge that launched it and each QO bit three quarters of a period after its
* launch, whatever the second stage's CML delay at the corner and mode.

* local clock phases
* Two stages each, and two at each output, to place the outputs' changes midway between the word
* clock's sampling windows.
XMclk_an clk_a CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, a light load on the tree leaf
XMclk_ap clk_a CK VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMclk_n clk clk_a VSS VSS sg13_lv_nmos w=1u l=0.13u $ sixteen latch gates, about 20 fF
XMclk_p clk clk_a VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
XMclkb_an clkb_a CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, a light load on the tree leaf
XMclkb_ap clkb_a CKB VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMclkb_n clkb clkb_a VSS VSS sg13_lv_nmos w=1u l=0.13u $ sixteen latch gates, about 20 fF
XMclkb_p clkb clkb_a VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

* D0 taken at the CK rise
XMmaster0_tn master0 clkb D0 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMmaster0_tp master0 clk D0 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster0_in master0_b master0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMmaster0_ip master0_b master0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster0_fn master0 master0_b master0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster0_fnc master0_fn clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster0_fp master0 master0_b master0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMmaster0_fpc master0_fp clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave0_tn slave0 clk master0_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, from the master's inverter
XMslave0_tp slave0 clkb master0_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave0_in slave0_b slave0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output stage
XMslave0_ip slave0_b slave0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave0_fn slave0 slave0_b slave0_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave0_fnc slave0_fn clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave0_fp slave0 slave0_b slave0_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave0_fpc slave0_fp clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMbuf0_n out0_b slave0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output inverter
XMbuf0_p out0_b slave0_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMout0_n Q0 out0_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMout0_p Q0 out0_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

* D1 taken at the CK fall
XMmaster1_tn master1 clk D1 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMmaster1_tp master1 clkb D1 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster1_in master1_b master1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMmaster1_ip master1_b master1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster1_fn master1 master1_b master1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster1_fnc master1_fn clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster1_fp master1 master1_b master1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMmaster1_fpc master1_fp clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave1_tn slave1 clkb master1_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, from the master's inverter
XMslave1_tp slave1 clk master1_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave1_in slave1_b slave1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output stage
XMslave1_ip slave1_b slave1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave1_fn slave1 slave1_b slave1_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave1_fnc slave1_fn clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave1_fp slave1 slave1_b slave1_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave1_fpc slave1_fp clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMbuf1_n out1_b slave1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output inverter
XMbuf1_p out1_b slave1_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMout1_n Q1 out1_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMout1_p Q1 out1_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

* D2 taken at the CK rise
XMmaster2_tn master2 clkb D2 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMmaster2_tp master2 clk D2 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster2_in master2_b master2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMmaster2_ip master2_b master2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster2_fn master2 master2_b master2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster2_fnc master2_fn clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster2_fp master2 master2_b master2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMmaster2_fpc master2_fp clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave2_tn slave2 clk master2_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, from the master's inverter
XMslave2_tp slave2 clkb master2_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave2_in slave2_b slave2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output stage
XMslave2_ip slave2_b slave2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave2_fn slave2 slave2_b slave2_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave2_fnc slave2_fn clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave2_fp slave2 slave2_b slave2_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave2_fpc slave2_fp clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMbuf2_n out2_b slave2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output inverter
XMbuf2_p out2_b slave2_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMout2_n Q2 out2_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMout2_p Q2 out2_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

* D3 taken at the CK fall
XMmaster3_tn master3 clk D3 VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMmaster3_tp master3 clkb D3 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster3_in master3_b master3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives one latch input
XMmaster3_ip master3_b master3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMmaster3_fn master3 master3_b master3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster3_fnc master3_fn clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMmaster3_fp master3 master3_b master3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMmaster3_fpc master3_fp clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave3_tn slave3 clkb master3_b VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, from the master's inverter
XMslave3_tp slave3 clk master3_b VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave3_in slave3_b slave3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output stage
XMslave3_ip slave3_b slave3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMslave3_fn slave3 slave3_b slave3_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave3_fnc slave3_fn clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMslave3_fp slave3 slave3_b slave3_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMslave3_fpc slave3_fp clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMbuf3_n out3_b slave3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives the output inverter
XMbuf3_p out3_b slave3_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMout3_n Q3 out3_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMout3_p Q3 out3_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
.ends rx_retime
