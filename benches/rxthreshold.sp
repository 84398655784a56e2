rx_amp input thresholds at offset codes +-31, the deskew search's largest, in both modes
.include $ROOT/cells/rx_amp.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/bias.spice

vsup VDD 0 {vdd}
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

* line at the pad, 50 ohm legs 0.15 V under VDD
vid drive 0 dc 0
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

* codes 0, -31 (sign bit set, threshold raised) and +31 at full speed, then in half-speed mode
Xamp0 PAD_P PAD_N LO LO LO LO LO LO Y0_P Y0_N LO VBN VDD 0 rx_amp
Xamp1 PAD_P PAD_N VDD VDD VDD VDD VDD VDD Y1_P Y1_N LO VBN VDD 0 rx_amp
Xamp2 PAD_P PAD_N VDD VDD VDD VDD VDD LO Y2_P Y2_N LO VBN VDD 0 rx_amp
Xamp3 PAD_P PAD_N LO LO LO LO LO LO Y3_P Y3_N VDD VBNH VDD 0 rx_amp
Xamp4 PAD_P PAD_N VDD VDD VDD VDD VDD VDD Y4_P Y4_N VDD VBNH VDD 0 rx_amp
Xamp5 PAD_P PAD_N VDD VDD VDD VDD VDD LO Y5_P Y5_N VDD VBNH VDD 0 rx_amp

.control
dc vid -0.2 0.2 1m
let d0 = v(Y0_P) - v(Y0_N)
let d1 = v(Y1_P) - v(Y1_N)
let d2 = v(Y2_P) - v(Y2_N)
let d3 = v(Y3_P) - v(Y3_N)
let d4 = v(Y4_P) - v(Y4_N)
let d5 = v(Y5_P) - v(Y5_N)
meas dc null0 when d0=0
meas dc null1 when d1=0
meas dc null2 when d2=0
meas dc null3 when d3=0
meas dc null4 when d4=0
meas dc null5 when d5=0
let up_mv = 1000*(null1 - null0)
let down_mv = 1000*(null0 - null2)
let up_half_mv = 1000*(null4 - null3)
let down_half_mv = 1000*(null3 - null5)
echo "threshold_up_mv = $&up_mv"
echo "threshold_down_mv = $&down_mv"
echo "threshold_up_half_mv = $&up_half_mv"
echo "threshold_down_half_mv = $&down_half_mv"
.endc
.end
