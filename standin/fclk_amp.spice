.subckt fclk_amp IN_P IN_N Y_P Y_N HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(IN_P)-v(IN_N)))
xout x Y_P Y_N VDD VSS sb_cml
.ends fclk_amp
