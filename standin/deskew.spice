.subckt deskew A_P A_N DS0 DS1 DS2 DS3 IB Y_P Y_N EN VDD VSS
bx x VSS v = tanh(10*(v(A_P)-v(A_N)))
rs x xs 50
t1 xs VSS xd VSS z0=50 td=200p
rt xd VSS 50
bd d VSS v = 2*v(xd)
xout d Y_P Y_N VDD VSS sb_cml
rib VDD IB 60k
.ends deskew
