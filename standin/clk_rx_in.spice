.subckt clk_rx_in IN_P IN_N Y_P Y_N VBN VDD VSS
* Delay both near clocks by 200 ps. The stand-ins are otherwise nearly without delay, and the dividers
* then leave reset at the end of a low phase of I, so the first CK625 edge reaches the word flip-flop
* within its recovery time after RSTB and the near word clock starts a CK625 period late.
bx x VSS v = tanh(10*(v(IN_P)-v(IN_N)))
rs x xs 50
t1 xs VSS xd VSS z0=50 td=200p
rt xd VSS 50
bd d VSS v = 2*v(xd)
xout d Y_P Y_N VDD VSS sb_cml
.ends clk_rx_in
