rx_amp with offset_dac: gain, bandwidth, trim range, output common mode at full code
.include $ROOT/cells/rx_amp.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/bias.spice

vsup VDD 0 {vdd}
vamp VDDA 0 {vdd}
vlo LO 0 0

* bias from the reference current, one block a mode
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF VDD LO VBN IB VDD 0 bias
rib VDD IB 10k
irefh IREFH 0 {50u*iref_scale}
rrefh IREFH 0 1meg
Xbiash IREFH VDD VDD VBNH IBH VDD 0 bias
ribh VDD IBH 10k

* line at the pad, 50 ohm legs from the driver
vid drive 0 dc 0 ac 1
ecm_p line_p 0 VDD 0 1
ecm_n line_n 0 VDD 0 1
eline_p src_p line_p drive 0 0.5
eline_n src_n line_n drive 0 -0.5
vcm_p src_p cm_p 0.15
vcm_n src_n cm_n 0.15
rleg_p cm_p PAD_P 50
rleg_n cm_n PAD_N 50
Xpad_p PAD_P VDD 0 pad_esd
Xpad_n PAD_N VDD 0 pad_esd

* codes 0, +31, -31, +1 and -1 at full speed, then 0, +31 and -31 in half-speed mode
Xamp0 PAD_P PAD_N LO LO LO LO LO LO Y0_P Y0_N LO VBN VDDA 0 rx_amp
Xamp1 PAD_P PAD_N VDD VDD VDD VDD VDD VDD Y1_P Y1_N LO VBN VDD 0 rx_amp
Xamp2 PAD_P PAD_N VDD VDD VDD VDD VDD LO Y2_P Y2_N LO VBN VDD 0 rx_amp
Xamp3 PAD_P PAD_N VDD LO LO LO LO VDD Y3_P Y3_N LO VBN VDD 0 rx_amp
Xamp4 PAD_P PAD_N VDD LO LO LO LO LO Y4_P Y4_N LO VBN VDD 0 rx_amp
Xamp5 PAD_P PAD_N LO LO LO LO LO LO Y5_P Y5_N VDD VBNH VDD 0 rx_amp
Xamp6 PAD_P PAD_N VDD VDD VDD VDD VDD VDD Y6_P Y6_N VDD VBNH VDD 0 rx_amp
Xamp7 PAD_P PAD_N VDD VDD VDD VDD VDD LO Y7_P Y7_N VDD VBNH VDD 0 rx_amp

* first-stage demux12 as the load, clock held with CK_P high so that the odd master tracks
vck_p CKL_P 0 {vdd}
vck_n CKL_N 0 {vdd-0.55}
rck_p CKL_P CK_P 458
rck_n CKL_N CK_N 458
Xload0 Y0_P Y0_N CK_P CK_N QE0_P QE0_N QO0_P QO0_N LO VBN VDD 0 demux12
Xload1 Y1_P Y1_N CK_P CK_N QE1_P QE1_N QO1_P QO1_N LO VBN VDD 0 demux12
Xload2 Y2_P Y2_N CK_P CK_N QE2_P QE2_N QO2_P QO2_N LO VBN VDD 0 demux12
Xload3 Y3_P Y3_N CK_P CK_N QE3_P QE3_N QO3_P QO3_N LO VBN VDD 0 demux12
Xload4 Y4_P Y4_N CK_P CK_N QE4_P QE4_N QO4_P QO4_N LO VBN VDD 0 demux12
Xload5 Y5_P Y5_N CK_P CK_N QE5_P QE5_N QO5_P QO5_N VDD VBNH VDD 0 demux12
Xload6 Y6_P Y6_N CK_P CK_N QE6_P QE6_N QO6_P QO6_N VDD VBNH VDD 0 demux12
Xload7 Y7_P Y7_N CK_P CK_N QE7_P QE7_N QO7_P QO7_N VDD VBNH VDD 0 demux12

.control
op
let supply_ma = -1000*i(vamp)
echo "supply_ma = $&supply_ma"
echo "vbn_v = $&v(VBN)"
echo "out_cm_v = $&v(Y0_P)"

dc vid -0.25 0.25 1m
let d0 = v(Y0_P) - v(Y0_N)
let d1 = v(Y1_P) - v(Y1_N)
let d2 = v(Y2_P) - v(Y2_N)
let d3 = v(Y3_P) - v(Y3_N)
let d4 = v(Y4_P) - v(Y4_N)
let d5 = v(Y5_P) - v(Y5_N)
let d6 = v(Y6_P) - v(Y6_N)
let d7 = v(Y7_P) - v(Y7_N)
meas dc null0 when d0=0
meas dc null1 when d1=0
meas dc null2 when d2=0
meas dc null3 when d3=0
meas dc null4 when d4=0
meas dc null5 when d5=0
meas dc null6 when d6=0
meas dc null7 when d7=0

* output swing at +-250 mV in
meas dc swing_hi max d0
meas dc swing_lo min d0
let trim_pos_mv = 1000*(null1 - null0)
let trim_neg_mv = 1000*(null0 - null2)
let trim_range_mv = trim_pos_mv
if trim_neg_mv < trim_range_mv
  let trim_range_mv = trim_neg_mv
end
let lsb_mv = 1000*(null1 - null2)/62
let lsb_first_mv = 1000*(null3 - null4)/2
let half_trim_pos_mv = 1000*(null6 - null5)
let half_trim_neg_mv = 1000*(null5 - null7)
let half_lsb_mv = 1000*(null6 - null7)/62
let swing_mvppd = 1000*(swing_hi - swing_lo)
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "lsb_mv = $&lsb_mv"
echo "lsb_first_mv = $&lsb_first_mv"
echo "half_trim_pos_mv = $&half_trim_pos_mv"
echo "half_trim_neg_mv = $&half_trim_neg_mv"
echo "half_lsb_mv = $&half_lsb_mv"
echo "swing_mvppd = $&swing_mvppd"

* output common mode and latch tail top at each amplifier's data crossing
let cm0 = (v(Y0_P) + v(Y0_N))/2
let cm1 = (v(Y1_P) + v(Y1_N))/2
let cm2 = (v(Y2_P) + v(Y2_N))/2
let cm5 = (v(Y5_P) + v(Y5_N))/2
let cm6 = (v(Y6_P) + v(Y6_N))/2
let cm7 = (v(Y7_P) + v(Y7_N))/2
meas dc cm_zero find cm0 when d0=0
meas dc cm_pos find cm1 when d1=0
meas dc cm_neg find cm2 when d2=0
meas dc half_cm_zero find cm5 when d5=0
meas dc half_cm_pos find cm6 when d6=0
meas dc half_cm_neg find cm7 when d7=0
meas dc tail_zero_v find v(xload0.xmaster_o.tt) when d0=0
meas dc tail_pos_v find v(xload1.xmaster_o.tt) when d1=0
meas dc tail_neg_v find v(xload2.xmaster_o.tt) when d2=0
meas dc half_tail_zero_v find v(xload5.xmaster_o.tt) when d5=0
meas dc half_tail_pos_v find v(xload6.xmaster_o.tt) when d6=0
meas dc half_tail_neg_v find v(xload7.xmaster_o.tt) when d7=0
let cm_shift_pos_mv = 1000*(cm_pos - cm_zero)
let cm_shift_neg_mv = 1000*(cm_neg - cm_zero)
let half_cm_shift_pos_mv = 1000*(half_cm_pos - half_cm_zero)
let half_cm_shift_neg_mv = 1000*(half_cm_neg - half_cm_zero)
echo "cm_zero_v = $&cm_zero"
echo "cm_shift_pos_mv = $&cm_shift_pos_mv"
echo "cm_shift_neg_mv = $&cm_shift_neg_mv"
echo "half_cm_zero_v = $&half_cm_zero"
echo "half_cm_shift_pos_mv = $&half_cm_shift_pos_mv"
echo "half_cm_shift_neg_mv = $&half_cm_shift_neg_mv"

ac dec 40 10meg 40g
let a0 = vdb(Y0_P, Y0_N)
let a5 = vdb(Y5_P, Y5_N)
meas ac gain_db find a0 at=10meg
meas ac half_gain_db find a5 at=10meg
let a0_3db = gain_db - 3
let a5_3db = half_gain_db - 3
meas ac bw_hz when a0=a0_3db fall=1
meas ac half_bw_hz when a5=a5_3db fall=1
let bw_ghz = bw_hz/1e9
let half_bw_ghz = half_bw_hz/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "half_gain_db = $&half_gain_db"
echo "half_bw_ghz = $&half_bw_ghz"
.endc
.end
