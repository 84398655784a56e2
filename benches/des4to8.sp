far-die deserialiser at full rate, from the first demux12 through rx_retime and des4to8 to the word register
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/rx_ck625tree.spice
.include $ROOT/cells/rx_retime.spice
.include $ROOT/cells/des4to8.spice
.include $ROOT/benches/lane_loads.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CK1250r phase that centres the first-stage sampling at typ
.param t_ck=0.17n

* reset release of the divider, while CK is low, and of the word flip-flop
.param t_reset=3.05n t_release=8n

vhalf HALF 0 0
.include $ROOT/benches/des4to8_far.spice

* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit n from n*400 ps, 80 ps edges
.include $ROOT/benches/des4to8_bits.spice

* CK1250r from two tree leaves (458 ohm legs, 40 ps edges)
vphase phase 0 pulse(-1 1 {t_ck} 40p 40p 360p 800p)
bck_p ck_src_p 0 v={vdd}-0.275+0.275*v(phase)
bck_n ck_src_n 0 v={vdd}-0.275-0.275*v(phase)
rck_p ck_src_p CK_P 458
rck_n ck_src_n CK_N 458
rdiv_p ck_src_p DIV_P 458
rdiv_n ck_src_n DIV_N 458

* a gigaohm from every node to ground gets the operating point through at slow_cold, as in the lane deck
.options rshunt=1e9
.tran 20p 64n

.include $ROOT/benches/des4to8_far_table.spice
.end
