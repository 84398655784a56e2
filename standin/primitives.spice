* behavioural pieces of the stand-ins; none of this is in the product

* differential latch on the clock's sign, CML levels out
.subckt sb_latch D_P D_N CK_P CK_N Q_P Q_N VDD VSS
bin din VSS v = tanh(20*(v(D_P)-v(D_N)))
btrack st VSS i = -(v(din)-v(st))*1m*0.5*(1+tanh(40*(v(CK_P)-v(CK_N))))
cst st VSS 10f
rst st din 1e9
bout_p qp VSS v = v(VDD) - 0.275*(1 - v(st))
bout_n qn VSS v = v(VDD) - 0.275*(1 + v(st))
rout_p qp Q_P 1k
rout_n qn Q_N 1k
cout_p Q_P VSS 15f
cout_n Q_N VSS 15f
.ends sb_latch

* CML levels from a normalised control in [-1, 1]
.subckt sb_cml X Y_P Y_N VDD VSS
bout_p yp VSS v = v(VDD) - 0.275*(1 - v(X))
bout_n yn VSS v = v(VDD) - 0.275*(1 + v(X))
rout_p yp Y_P 1k
rout_n yn Y_N 1k
cout_p Y_P VSS 15f
cout_n Y_N VSS 15f
.ends sb_cml

* rail-to-rail levels from a differential input
.subckt sb_rail A_P A_N Y YB VDD VSS
by y0 VSS v = v(VDD)*(0.5 + 0.5*tanh(20*(v(A_P)-v(A_N))))
byb yb0 VSS v = v(VDD)*(0.5 - 0.5*tanh(20*(v(A_P)-v(A_N))))
ry y0 Y 1k
ryb yb0 YB 1k
cy Y VSS 15f
cyb YB VSS 15f
.ends sb_rail
