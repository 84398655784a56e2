* waveforms of benches/des4to8.sp and benches/des4to8_half.sp for lane/deserialiser.py

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(VDD) v(RA_P) v(RA_N) v(xfirst.ckp) v(xfirst.ckn) v(xretime.clk) v(FCK) v(xdes.phase_high) v(xdes.phase_low)
save v(S0) v(S1) v(S2) v(S3) v(R0) v(R1) v(R2) v(R3) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
save v(W0) v(W1) v(W2) v(W3) v(W4) v(W5) v(W6) v(W7) i(vdes)
run
rusage all

let supply = v(VDD)
let data_first = v(RA_P) - v(RA_N)
let ck_first = v(xfirst.ckp) - v(xfirst.ckn)
let ck_retime = v(xretime.clk)
let ck_far = v(FCK)
let ck_des = v(xdes.phase_high)
let ck_des_low = v(xdes.phase_low)
let retime_des_current = -i(vdes)
let pin_a0 = v(R0)
let pin_a1 = v(R2)
let pin_a2 = v(R1)
let pin_a3 = v(R3)
foreach k 0 1 2 3
  let pin_s$k = v(S$k)
end
foreach k 0 1 2 3 4 5 6 7
  let pin_q$k = v(Q$k)
  let reg_q$k = v(W$k)
end
wrdata des4to8_far.txt supply data_first ck_first ck_retime ck_far ck_des ck_des_low retime_des_current pin_s0 pin_s1 pin_s2 pin_s3 pin_a0 pin_a1 pin_a2 pin_a3 pin_q0 pin_q1 pin_q2 pin_q3 pin_q4 pin_q5 pin_q6 pin_q7 reg_q0 reg_q1 reg_q2 reg_q3 reg_q4 reg_q5 reg_q6 reg_q7
.endc
