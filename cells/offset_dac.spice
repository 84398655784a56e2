.subckt offset_dac OS0 OS1 OS2 OS3 OS4 OS5 I_P I_N VBN VDD VSS

* sign
XMsgnp OS5B OS5 VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMsgnn OS5B OS5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* Each LSB source is a stack of four tail-length devices, which tracks a tail unit over the corners
* where a single narrow or long device drifts by 10 to 25 %. At 3.2 um the stack carries 0.18 of a
* unit, 9.4 uA at typ.
XMb0a b0 VBN b0x VSS sg13_lv_nmos w=3.2u l=0.5u m=1 $ top of stack
XMb0b b0x VBN b0y VSS sg13_lv_nmos w=3.2u l=0.5u m=1 $ stack device
XMb0c b0y VBN b0z VSS sg13_lv_nmos w=3.2u l=0.5u m=1 $ stack device
XMb0d b0z VBN VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=1 $ stack device

XMb1a b1 VBN b1x VSS sg13_lv_nmos w=3.2u l=0.5u m=2 $ two stacks
XMb1b b1x VBN b1y VSS sg13_lv_nmos w=3.2u l=0.5u m=2 $ two stacks
XMb1c b1y VBN b1z VSS sg13_lv_nmos w=3.2u l=0.5u m=2 $ two stacks
XMb1d b1z VBN VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=2 $ two stacks

XMb2a b2 VBN b2x VSS sg13_lv_nmos w=3.2u l=0.5u m=4 $ four stacks
XMb2b b2x VBN b2y VSS sg13_lv_nmos w=3.2u l=0.5u m=4 $ four stacks
XMb2c b2y VBN b2z VSS sg13_lv_nmos w=3.2u l=0.5u m=4 $ four stacks
XMb2d b2z VBN VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=4 $ four stacks

XMb3a b3 VBN b3x VSS sg13_lv_nmos w=3.2u l=0.5u m=8 $ eight stacks
XMb3b b3x VBN b3y VSS sg13_lv_nmos w=3.2u l=0.5u m=8 $ eight stacks
XMb3c b3y VBN b3z VSS sg13_lv_nmos w=3.2u l=0.5u m=8 $ eight stacks
XMb3d b3z VBN VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=8 $ eight stacks

XMb4a b4 VBN b4x VSS sg13_lv_nmos w=3.2u l=0.5u m=16 $ sixteen stacks
XMb4b b4x VBN b4y VSS sg13_lv_nmos w=3.2u l=0.5u m=16 $ sixteen stacks
XMb4c b4y VBN b4z VSS sg13_lv_nmos w=3.2u l=0.5u m=16 $ sixteen stacks
XMb4d b4z VBN VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=16 $ sixteen stacks

* bit switches
XMs0 sum OS0 b0 VSS sg13_lv_nmos w=0.5u l=0.13u $ scaled with the bit so every source sees the same drain
XMs1 sum OS1 b1 VSS sg13_lv_nmos w=1u l=0.13u $ scaled with the bit
XMs2 sum OS2 b2 VSS sg13_lv_nmos w=2u l=0.13u $ scaled with the bit
XMs3 sum OS3 b3 VSS sg13_lv_nmos w=4u l=0.13u $ scaled with the bit
XMs4 sum OS4 b4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ scaled with the bit

* OS5 = 1 sinks the current from I_P, which raises the input threshold of rx_amp. The steering
* pair also cascodes the sources against the output swing.
XMsp I_P OS5 sum VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ small drain on the load node, 0.29 mA at full scale
XMsn I_N OS5B sum VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ matches XMsp
.ends offset_dac
