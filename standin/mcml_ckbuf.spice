.subckt mcml_ckbuf A_P A_N Y_P Y_N HALF VBN VDD VSS params: units=16
bp yp VSS v = 0.72 + 0.17*tanh(10*(v(A_P)-v(A_N)))
bn yn VSS v = 0.72 - 0.17*tanh(10*(v(A_P)-v(A_N)))
rp yp Y_P 1k
rn yn Y_N 1k
cp Y_P VSS 15f
cn Y_N VSS 15f
.ends mcml_ckbuf
