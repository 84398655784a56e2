far-die retiming and des4to8 behind the second-stage demux12 cells, setup and hold at every flip-flop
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

vsup VDD 0 {vdd}
vdes VDDS 0 {vdd}
vaux VDD_AUX 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0

* bias from the reference current
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit n from n*400 ps, 80 ps edges
.include $ROOT/benches/des4to8_bits.spice

* rx_amp output, 0.55 V differential from 458 ohm legs
bline_p src_p 0 v={vdd}-0.275+0.275*v(bits)
bline_n src_n 0 v={vdd}-0.275-0.275*v(bits)
rleg_p src_p RA_P 458
rleg_n src_n RA_N 458
cra_p RA_P 0 20f $ rx_amp output and wire, estimate
cra_n RA_N 0 20f $ rx_amp output and wire, estimate

* CK1250r from two tree leaves (458 ohm legs, 40 ps edges)
vphase phase 0 pulse(-1 1 {t_ck} 40p 40p 360p 800p)
bck_p ck_src_p 0 v={vdd}-0.275+0.275*v(phase)
bck_n ck_src_n 0 v={vdd}-0.275-0.275*v(phase)
rck_p ck_src_p CK_P 458
rck_n ck_src_n CK_N 458
rdiv_p ck_src_p DIV_P 458
rdiv_n ck_src_n DIV_N 458

* divider, reset released at 3.05 ns while CK is low
vrst RST 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Xdiv DIV_P DIV_N CKA_P CKA_N CKB_P CKB_N RST HALF VBN VDD 0 mcml_div2

* CMOS trees, leaf 0 of each to this lane, the other seven lanes as clock-input loads
Xtree CKA_P CKA_N CKB_P CKB_N
+ LA0_P LA0_N LA1_P LA1_N LA2_P LA2_N LA3_P LA3_N LA4_P LA4_N LA5_P LA5_N LA6_P LA6_N LA7_P LA7_N
+ LB0_P LB0_N LB1_P LB1_N LB2_P LB2_N LB3_P LB3_N LB4_P LB4_N LB5_P LB5_N LB6_P LB6_N LB7_P LB7_N
+ WD_P WD_N EN VDD 0 rx_ck625tree
Xleaf1 LA1_P LA1_N LB1_P LB1_N VBN VDD 0 ckload2 units=8
Xleaf2 LA2_P LA2_N LB2_P LB2_N VBN VDD 0 ckload2 units=8
Xleaf3 LA3_P LA3_N LB3_P LB3_N VBN VDD 0 ckload2 units=8
Xleaf4 LA4_P LA4_N LB4_P LB4_N VBN VDD 0 ckload2 units=8
Xleaf5 LA5_P LA5_N LB5_P LB5_N VBN VDD 0 ckload2 units=8
Xleaf6 LA6_P LA6_N LB6_P LB6_N VBN VDD 0 ckload2 units=8
Xleaf7 LA7_P LA7_N LB7_P LB7_N VBN VDD 0 ckload2 units=8

* word clock, tree b divided by a kit flip-flop, as in the lane
vrstb rstb_src 0 pwl(0 0 8n 0 8.1n {vdd})
rrstb rstb_src RSTB 1k
Xword FCK FCKB WD_N FCKB RSTB VDD 0 sg13g2_dfrbp_1
cfck FCK 0 10f $ wire estimate
cfckb FCKB 0 5f $ wire estimate

* demux12 first and second stage
Xfirst RA_P RA_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDD 0 demux12
Xfirst_hold QE_P QE_N QO_P QO_N 0 demux12_hold
Xsecond_e QE_P QE_N LA0_P LA0_N QEE_P QEE_N QEO_P QEO_N HALF VBN VDD 0 demux12 units=4 ckunits=8
Xsecond_e_hold QEE_P QEE_N QEO_P QEO_N 0 demux12_hold side=4.08u
Xsecond_o QO_P QO_N LB0_P LB0_N QOE_P QOE_N QOO_P QOO_N HALF VBN VDD 0 demux12 units=4 ckunits=8
Xsecond_o_hold QOE_P QOE_N QOO_P QOO_N 0 demux12_hold side=4.08u

* converters
Xconv0 QEE_P QEE_N S0 S0B EN VDD 0 cml2cmos
Xconv1 QEO_P QEO_N S1 S1B EN VDD 0 cml2cmos
Xconv2 QOE_P QOE_N S2 S2B EN VDD 0 cml2cmos
Xconv3 QOO_P QOO_N S3 S3B EN VDD 0 cml2cmos

* QO cell's outputs onto CK625r_a, then des4to8 on the word clock from tree b
* At each des4to8 sampling edge R3, S0, R2 and S1 hold four consecutive bits in that order, so they go
* to A0 to A3 and register bit k is serial bit k, as in the lane.
Xretime S2B S3B LA0_P LA0_N R2 R3 VDDS 0 rx_retime
Xdes R3 S0 R2 S1 FCK FCKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDS 0 des4to8
cwire_s0 S0 0 6f $ wire estimate, 30 um
cwire_s1 S1 0 6f $ wire estimate, 30 um
cwire_s2 S2B 0 3f $ wire estimate, 15 um
cwire_s3 S3B 0 3f $ wire estimate, 15 um
cwire_r2 R2 0 3f $ wire estimate, 15 um
cwire_r3 R3 0 3f $ wire estimate, 15 um

* far word register inputs, as in the lane
xload0 C0 Q0 VDD_AUX 0 sg13g2_inv_1
xload1 C1 Q1 VDD_AUX 0 sg13g2_inv_1
xload2 C2 Q2 VDD_AUX 0 sg13g2_inv_1
xload3 C3 Q3 VDD_AUX 0 sg13g2_inv_1
xload4 C4 Q4 VDD_AUX 0 sg13g2_inv_1
xload5 C5 Q5 VDD_AUX 0 sg13g2_inv_1
xload6 C6 Q6 VDD_AUX 0 sg13g2_inv_1
xload7 C7 Q7 VDD_AUX 0 sg13g2_inv_1

.tran 20p 64n

.control
save v(VDD) v(LA0_P) v(LA0_N) v(FCK) v(xdes.phase_high) v(S0) v(S1) v(S2B) v(S3B) v(R2) v(R3)
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) i(vdes)
run

let half = v(VDD)[0] / 2
let t_first = 16n
let t_last = 40n
let clock_a = v(LA0_P)
let sample = v(xdes.phase_high)
let word_clock = v(FCK)
foreach tag low high des word
  let setup_$tag = 1
  let hold_$tag = 1
  let changes_$tag = 0
end

* Each data change from t_first to t_last is placed between the closing edges around it, at the latch pins:
* the QO cell's converter outputs against the CK625r_a edges that close their retiming latches, the
* four des4to8 inputs against both edges of its sampling phase, and Q0 to Q7 against the word clock's rise.
foreach signal S2B
  let data = v($signal)
  let k = 1
  while k < 100
    meas tran tc when data=half cross=$&k from=t_first
    if tc > t_last
      break
    end
    let changes_low = changes_low + 1
    meas tran before when clock_a=half rise=LAST to=$&tc
    meas tran after when clock_a=half rise=1 from=$&tc
    let setup_low = min(setup_low, after - tc)
    let hold_low = min(hold_low, tc - before)
    let k = k + 1
  end
end
foreach signal S3B
  let data = v($signal)
  let k = 1
  while k < 100
    meas tran tc when data=half cross=$&k from=t_first
    if tc > t_last
      break
    end
    let changes_high = changes_high + 1
    meas tran before when clock_a=half fall=LAST to=$&tc
    meas tran after when clock_a=half fall=1 from=$&tc
    let setup_high = min(setup_high, after - tc)
    let hold_high = min(hold_high, tc - before)
    let k = k + 1
  end
end
foreach signal R3 R2 S0 S1
  let data = v($signal)
  let k = 1
  while k < 100
    meas tran tc when data=half cross=$&k from=t_first
    if tc > t_last
      break
    end
    let changes_des = changes_des + 1
    meas tran before when sample=half cross=LAST to=$&tc
    meas tran after when sample=half cross=1 from=$&tc
    let setup_des = min(setup_des, after - tc)
    let hold_des = min(hold_des, tc - before)
    let k = k + 1
  end
end
foreach signal Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
  let data = v($signal)
  let k = 1
  while k < 100
    meas tran tc when data=half cross=$&k from=t_first
    if tc > t_last
      break
    end
    let changes_word = changes_word + 1
    meas tran before when word_clock=half rise=LAST to=$&tc
    meas tran after when word_clock=half rise=1 from=$&tc
    let setup_word = min(setup_word, after - tc)
    let hold_word = min(hold_word, tc - before)
    let k = k + 1
  end
end

* Words are read 100 ps before each word clock rise. Register bit k is serial bit k of its word, bit 0
* first, as rx_gearbox takes it. The PRBS7 recurrence b(n) = b(n-6) xor b(n-7) holds at any start of
* the stream, so a shift passes and any other order fails.
meas tran first_word when word_clock=half rise=1 from=20n
let words = 0
let bits = 0 * vector(8 * 13)
while words < 13
  let w = words + 1
  meas tran edge when word_clock=half rise=$&w from=first_word-10p
  let read_time = edge - 100p
  foreach q 0 1 2 3 4 5 6 7
    meas tran level find v(Q$q) at=$&read_time
    let bits[8 * words + $q] = level gt half
  end
  let words = words + 1
end
let order_errors = 0
let i = 7
while i < 8 * words
  if bits[i] <> abs(bits[i - 6] - bits[i - 7])
    let order_errors = order_errors + 1
  end
  let i = i + 1
end
let checked_bits = 8 * words - 7

meas tran des_current avg i(vdes) from=t_first to=t_last
let retime_des_ua = -des_current * 1e6
let setup_retime_ps = min(setup_low, setup_high) * 1e12
let hold_retime_ps = min(hold_low, hold_high) * 1e12
let setup_des_ps = setup_des * 1e12
let hold_des_ps = hold_des * 1e12
let setup_word_ps = setup_word * 1e12
let hold_word_ps = hold_word * 1e12
let setup_ps = min(min(setup_retime_ps, setup_des_ps), setup_word_ps)
let hold_ps = min(min(hold_retime_ps, hold_des_ps), hold_word_ps)
let changes = changes_low + changes_high + changes_des + changes_word
echo "changes_checked = $&changes"
echo "setup_retime_ps = $&setup_retime_ps"
echo "hold_retime_ps = $&hold_retime_ps"
echo "setup_des_ps = $&setup_des_ps"
echo "hold_des_ps = $&hold_des_ps"
echo "setup_word_ps = $&setup_word_ps"
echo "hold_word_ps = $&hold_word_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "order_errors = $&order_errors"
echo "checked_bits = $&checked_bits"
echo "retime_des_ua = $&retime_des_ua"
wrdata des4to8_nodes.txt v(LA0_P) v(FCK) v(xdes.phase_high) v(S0) v(S1) v(S2B) v(S3B) v(R2) v(R3)
.endc
.end
