.subckt rx_replica A_P A_N IB Y_P Y_N EN HALF VBN VDD VSS
bx x VSS v = tanh(10*(v(A_P)-v(A_N)))
rs x xs 50
t1 xs VSS xd VSS z0=50 td=200p
rt xd VSS 50
bd d VSS v = 2*v(xd)
xdeskew d dk_p dk_n VDD VSS sb_cml
bt t VSS v = tanh(10*(v(dk_p)-v(dk_n)))
xout t Y_P Y_N VDD VSS sb_cml
.ends rx_replica
