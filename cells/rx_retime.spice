.subckt rx_retime D2B D3B CK CKB Q2 Q3 VDD VSS

* Two latches, not flip-flops: each opens on the CK edge that follows its input's change, so a late
* input passes as soon as it settles rather than missing the edge. Each takes the converter's
* complement and inverts it once.

* D2 passed while CK is low
XMlow_tn low CKB D2B VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMlow_tp low CK D2B VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMlow_in Q2 low VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMlow_ip Q2 low VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
XMlow_fn low Q2 low_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMlow_fnc low_fn CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMlow_fp low Q2 low_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMlow_fpc low_fp CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open

* D3 passed while CK is high
XMhigh_tn high CK D3B VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, 625 Mb/s into one inverter
XMhigh_tp high CKB D3B VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
XMhigh_in Q3 high VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two des4to8 input gates and 15 um of wire
XMhigh_ip Q3 high VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
XMhigh_fn high Q3 high_fn VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMhigh_fnc high_fn CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak keeper, off while the latch is open
XMhigh_fp high Q3 high_fp VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
XMhigh_fpc high_fp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak keeper, off while the latch is open
.ends rx_retime
