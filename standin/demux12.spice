.subckt demux12 D_P D_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDD VSS params: ckunits=16 units=8
xme D_P D_N CK_N CK_P me_p me_n VDD VSS sb_latch
xse me_p me_n CK_P CK_N QE_P QE_N VDD VSS sb_latch
xmo D_P D_N CK_P CK_N mo_p mo_n VDD VSS sb_latch
xso mo_p mo_n CK_N CK_P QO_P QO_N VDD VSS sb_latch
* the clock as the transistor cell's internal clock nodes, which the lane's margin measurement reads
bckp ckp VSS v = v(CK_P)
bckn ckn VSS v = v(CK_N)
.ends demux12
