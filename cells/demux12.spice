.subckt demux12 D_P D_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDD VSS params: ckunits=16 units=8

* clock level shift
Xckbuf CK_P CK_N ckp ckn HALF VBN VDD VSS mcml_ckbuf units={ckunits}

* even bit, captured at CK rising
Xmaster_e D_P D_N ckn ckp me_p me_n HALF VBN VDD VSS mcml_latch units={units}
Xslave_e me_p me_n ckp ckn QE_P QE_N HALF VBN VDD VSS mcml_latch units={units}

* odd bit, captured at CK falling
Xmaster_o D_P D_N ckp ckn mo_p mo_n HALF VBN VDD VSS mcml_latch units={units}
Xslave_o mo_p mo_n ckn ckp QO_P QO_N HALF VBN VDD VSS mcml_latch units={units}

* The first stage's outputs carry the hold caps of cells/demux12_hold.spice, placed beside it in
* the lane. A conditional block here would not survive signoff's netlister, which moves the cards of
* an .if out of it (doc/notes/demux12-netlister-if.md).

Cckp ckp VSS 15f $ wire estimate, clock to four latches
Cckn ckn VSS 15f $ wire estimate, clock to four latches
Cmep me_p VSS 5f $ wire estimate
Cmen me_n VSS 5f $ wire estimate
Cmop mo_p VSS 5f $ wire estimate
Cmon mo_n VSS 5f $ wire estimate
Cqep QE_P VSS 10f $ wire estimate to the next stage
Cqen QE_N VSS 10f $ wire estimate to the next stage
Cqop QO_P VSS 10f $ wire estimate to the next stage
Cqon QO_N VSS 10f $ wire estimate to the next stage
.ends demux12
