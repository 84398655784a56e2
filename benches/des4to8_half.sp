far-die deserialiser at half rate (HALF = 1, 1.25 Gb/s), through rx_ck1250tree, des4to8 and the word register
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/rx_ck1250tree.spice
.include $ROOT/cells/rx_ck625tree.spice
.include $ROOT/cells/rx_retime.spice
.include $ROOT/cells/des4to8.spice
.include $ROOT/benches/lane_loads.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CK1250r phase that puts the first demux12's clock edges mid-bit, within about 100 ps at every corner
* (late at slow, early at fast)
.param t_ck=0.035n

* reset release of the divider, while its clock is low, and of the word flip-flop
* The divider's first clock rise after its reset samples bit 4, as bit 8 in benches/des4to8.sp, so
* that A0 to A3 carry the same bits of each group of four at both rates.
.param t_reset={t_ck+2.85n} t_release=6n

vhalf HALF 0 {vdd}
.include $ROOT/benches/des4to8_far.spice

* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit n from n*800 ps, 80 ps edges
.include $ROOT/benches/des4to8_half_bits.spice

* CK1250r at 625 MHz into the tree from the deskew's output (458 ohm legs, 40 ps edges)
vphase phase 0 pulse(-1 1 {t_ck} 40p 40p 760p 1600p)
bck_p ck_src_p 0 v={vdd}-0.275+0.275*v(phase)
bck_n ck_src_n 0 v={vdd}-0.275-0.275*v(phase)
rck_p ck_src_p CKIN_P 458
rck_n ck_src_n CKIN_N 458

* far CK1250r tree, leaf 0 to this lane's first demux12, its tap to the divider
Xrtree CKIN_P CKIN_N CK_P CK_N
+ RL1_P RL1_N RL2_P RL2_N RL3_P RL3_N RL4_P RL4_N RL5_P RL5_N RL6_P RL6_N RL7_P RL7_N
+ DIV_P DIV_N HALF VBN VDD 0 rx_ck1250tree
Xrload1 RL1_P RL1_N VBN VDD 0 ckload
Xrload2 RL2_P RL2_N VBN VDD 0 ckload
Xrload3 RL3_P RL3_N VBN VDD 0 ckload
Xrload4 RL4_P RL4_N VBN VDD 0 ckload
Xrload5 RL5_P RL5_N VBN VDD 0 ckload
Xrload6 RL6_P RL6_N VBN VDD 0 ckload
Xrload7 RL7_P RL7_N VBN VDD 0 ckload

* far word register on the word clock, reset with the word flip-flop
xreg0 W0 W0B FCK Q0 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg1 W1 W1B FCK Q1 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg2 W2 W2B FCK Q2 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg3 W3 W3B FCK Q3 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg4 W4 W4B FCK Q4 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg5 W5 W5B FCK Q5 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg6 W6 W6B FCK Q6 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg7 W7 W7B FCK Q7 RSTB VDD_AUX 0 sg13g2_dfrbp_1

* KLU gives the same figures as the default solver for three quarters of the CPU. Its operating point
* fails at typ unless a gigaohm joins every node to ground, as in the lane deck.
.options klu rshunt=1e9

.tran 20p 108n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(VDD) v(RA_P) v(RA_N) v(xfirst.ckp) v(xfirst.ckn) v(LA0_P) v(FCK) v(xdes.phase_high) v(xdes.phase_low)
save v(S2B) v(S3B) v(R3) v(S0) v(R2) v(S1) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
save v(W0) v(W1) v(W2) v(W3) v(W4) v(W5) v(W6) v(W7)
run
rusage all

* measured in lane/deserialiser.py
let supply = v(VDD)
let data_first = v(RA_P) - v(RA_N)
let ck_first = v(xfirst.ckp) - v(xfirst.ckn)
let ck_retime = v(LA0_P)
let ck_far = v(FCK)
let ck_des = v(xdes.phase_high)
let ck_des_low = v(xdes.phase_low)
let pin_a0 = v(R3)
let pin_a1 = v(S0)
let pin_a2 = v(R2)
let pin_a3 = v(S1)
foreach k 0 1 2 3 4 5 6 7
  let pin_q$k = v(Q$k)
  let reg_q$k = v(W$k)
end
let pin_s2b = v(S2B)
let pin_s3b = v(S3B)
wrdata des4to8_half.txt supply data_first ck_first ck_retime ck_far ck_des ck_des_low pin_s2b pin_s3b pin_a0 pin_a1 pin_a2 pin_a3 pin_q0 pin_q1 pin_q2 pin_q3 pin_q4 pin_q5 pin_q6 pin_q7 reg_q0 reg_q1 reg_q2 reg_q3 reg_q4 reg_q5 reg_q6 reg_q7
.endc
.end
