.subckt cml_driver A_P A_N PAD_P PAD_N HALF VBN VDD VSS
rp VDD PAD_P 50
rn VDD PAD_N 50
bp PAD_P VSS i = 3m*(1 - tanh(20*(v(A_P)-v(A_N))))
bn PAD_N VSS i = 3m*(1 + tanh(20*(v(A_P)-v(A_N))))
.ends cml_driver
