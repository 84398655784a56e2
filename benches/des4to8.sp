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
