.subckt rx_amp IN_P IN_N OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N HALF VBN VDD VSS

* tail bias
XRvb VBN vb VSS rsil w=0.5u l=71u $ 1 kohm, about 3 ns with the DAC and tail gates
XCvb vb VSS cap_cmim w=10u l=10u $ 150 fF against kickback from the pair

* loads, the upper segment bypassed at full speed
XRp Y_P mid_p VSS rsil w=0.9u l=68.28u $ 530 ohm as at 0.5 um, with the bypass 550 ohm for 20 units, 1.45 mA at fast
XRn Y_N mid_n VSS rsil w=0.9u l=68.28u $ 530 ohm as at 0.5 um, with the bypass 550 ohm for 20 units, 1.45 mA at fast
XRsegp mid_p VDD VSS rsil w=0.5u l=41u $ 575 ohm, makes 1100 ohm at half current
XRsegn mid_n VDD VSS rsil w=0.5u l=41u $ 575 ohm, makes 1100 ohm at half current
XMbyp mid_p HALF VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ about 25 ohm on, counted in the 550 ohm
XMbyn mid_n HALF VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ about 25 ohm on, counted in the 550 ohm

* input pair
XMinp Y_N IN_P com VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ with the DAC's stack width sets the step, 2.0 mV near code 0
XMinn Y_P IN_N com VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ with the DAC's stack width sets the step, 2.0 mV near code 0

* fixed tail
XMt com vb VSS VSS sg13_lv_nmos w=4u l=0.5u m=14 $ 14 units, with the DAC the loads carry about 20

* The DAC sinks only the bits that are set from the loads. Each cleared bit switches an
* equal source into the tail instead, so the loads carry the same current at every code
* and the output common mode holds.
XMi0p os0b OS0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMi0n os0b OS0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMi1p os1b OS1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMi1n os1b OS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMi2p os2b OS2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMi2n os2b OS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMi3p os3b OS3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMi3n os3b OS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMi4p os4b OS4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMi4n os4b OS4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* complement sources, scaled unit devices: only the load current depends on them
XMc0 c0 vb VSS VSS sg13_lv_nmos w=0.88u l=0.5u $ as the DAC's bit 0
XMc1 c1 vb VSS VSS sg13_lv_nmos w=1.66u l=0.5u $ as bit 1
XMc2 c2 vb VSS VSS sg13_lv_nmos w=3.09u l=0.5u $ as bit 2
XMc3 c3 vb VSS VSS sg13_lv_nmos w=3.09u l=0.5u m=2 $ as bit 3
XMc4 c4 vb VSS VSS sg13_lv_nmos w=3.09u l=0.5u m=4 $ as bit 4

* complement switches into the tail
XMs0 com os0b c0 VSS sg13_lv_nmos w=0.5u l=0.13u $ as the DAC's switch
XMs1 com os1b c1 VSS sg13_lv_nmos w=1u l=0.13u $ as the DAC's switch
XMs2 com os2b c2 VSS sg13_lv_nmos w=2u l=0.13u $ as the DAC's switch
XMs3 com os3b c3 VSS sg13_lv_nmos w=4u l=0.13u $ as the DAC's switch
XMs4 com os4b c4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ as the DAC's switch

Xdac OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N vb VDD VSS offset_dac

Cwp Y_P VSS 10f $ wire estimate to demux12
Cwn Y_N VSS 10f $ wire estimate to demux12
.ends rx_amp
