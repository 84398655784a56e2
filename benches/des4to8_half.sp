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

* KLU gives the same figures as the default solver for three quarters of the CPU. Its operating point
* fails at typ unless a gigaohm joins every node to ground, as in the lane deck.
.options klu rshunt=1e9

.tran 20p 108n

.include $ROOT/benches/des4to8_far_table.spice
.end
