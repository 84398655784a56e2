.subckt rx_amp IN_P IN_N OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N EN HALF VBN VDD VSS

* enable and half-speed logic
XMenbp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMenbn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMhlfp HALFB HALF VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMhlfn HALFB HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* tail gate switches
XMgan VBN EN tail_a VSS sg13_lv_nmos w=1u l=0.13u $ passes a static bias to 144 unit gates
XMgap VBN ENB tail_a VDD sg13_lv_pmos w=2u l=0.13u $ passes a static bias to 144 unit gates
XMgaoff tail_a ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ only holds the gate low
XMgbn tail_a HALFB tail_b VSS sg13_lv_nmos w=1u l=0.13u $ as XMgan
XMgbp tail_a HALF tail_b VDD sg13_lv_pmos w=2u l=0.13u $ as XMgap
XMgboff tail_b HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ only holds the gate low

* loads, the upper segment bypassed at full speed
XRp Y_P mid_p VSS rsil w=0.5u l=38u $ 525 ohm, with the bypass 550 ohm for 20 units
XRn Y_N mid_n VSS rsil w=0.5u l=38u $ 525 ohm, with the bypass 550 ohm for 20 units
XRsegp mid_p VDD VSS rsil w=0.5u l=41u $ 575 ohm, makes 1100 ohm for 10 units
XRsegn mid_n VDD VSS rsil w=0.5u l=41u $ 575 ohm, makes 1100 ohm for 10 units
XMbyp mid_p HALF VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ about 25 ohm on, counted in the 550 ohm
XMbyn mid_n HALF VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ about 25 ohm on, counted in the 550 ohm

* input pair
XMinp Y_N IN_P com VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ sets the DAC step to 2.5 mV at the input
XMinn Y_P IN_N com VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ sets the DAC step to 2.5 mV at the input

* tail, half of it off in half-speed mode
XMta com tail_a VSS VSS sg13_lv_nmos w=4u l=0.5u m=10 $ 10 units, 0.5 mA
XMtb com tail_b VSS VSS sg13_lv_nmos w=4u l=0.5u m=10 $ 10 units, 0.5 mA

* The DAC takes the gated tail bias, so EN also turns it off. It keeps its full current in
* half-speed mode, which raises its input-referred step there.
Xdac OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N tail_a VDD VSS offset_dac

Cwp Y_P VSS 10f $ wire estimate to demux12
Cwn Y_N VSS 10f $ wire estimate to demux12
.ends rx_amp
