.subckt offset_dac OS0 OS1 OS2 OS3 OS4 OS5 I_P I_N VBN VDD VSS
rp I_P VSS 1g
rn I_N VSS 1g
.ends offset_dac
