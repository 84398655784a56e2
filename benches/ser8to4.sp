ser8to4 with kit launch flip-flops into rank-1 mcml_mux2 cells on the CML CK625 tree, 9 PRBS7 words
.include $ROOT/cells/ser8to4.spice
.include $ROOT/cells/mcml_mux2.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/tx_ck625tree.spice
.include $ROOT/benches/lane_loads.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup VDD 0 {vdd}
vaux VDD_AUX 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0

* bias for the loads
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
xbias IREF EN HALF VBN IB VDD_AUX 0 bias
rib VDD_AUX IB 10k

* divider latch output, 625 MHz CML from 1375 ohm legs, rising at 0.4 ns + k * 1.6 ns
vphase phase 0 pulse(-1 1 0.4n 40p 40p 760p 1.6n)
bdiv_p div_src_p 0 v={vdd}-0.275+0.275*v(phase)
bdiv_n div_src_n 0 v={vdd}-0.275-0.275*v(phase)
rdiv_p div_src_p DIV_P 1375
rdiv_n div_src_n DIV_N 1375

* CK625 tree, leaf 0 to this lane's rank-1 cells, the other seven lanes as clock-input loads
xtree DIV_P DIV_N
+ K0A_P K0A_N K0B_P K0B_N K1A_P K1A_N K1B_P K1B_N K2A_P K2A_N K2B_P K2B_N K3A_P K3A_N K3B_P K3B_N
+ K4A_P K4A_N K4B_P K4B_N K5A_P K5A_N K5B_P K5B_N K6A_P K6A_N K6B_P K6B_N K7A_P K7A_N K7B_P K7B_N
+ KW_P KW_N HALF VBN VDD_TREE 0 tx_ck625tree
vtree VDD_TREE 0 {vdd}
xlk1 K1A_P K1A_N K1B_P K1B_N VBN VDD_AUX 0 ckload2
xlk2 K2A_P K2A_N K2B_P K2B_N VBN VDD_AUX 0 ckload2
xlk3 K3A_P K3A_N K3B_P K3B_N VBN VDD_AUX 0 ckload2
xlk4 K4A_P K4A_N K4B_P K4B_N VBN VDD_AUX 0 ckload2
xlk5 K5A_P K5A_N K5B_P K5B_N VBN VDD_AUX 0 ckload2
xlk6 K6A_P K6A_N K6B_P K6B_N VBN VDD_AUX 0 ckload2
xlk7 K7A_P K7A_N K7B_P K7B_N VBN VDD_AUX 0 ckload2

* word clock, CK625 divided by a kit flip-flop on the rising edge of CK625, as in the lane
xconvw KW_P KW_N CK625W CK625WB EN VDD_AUX 0 cml2cmos
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_src RSTB 1k
xword CK CKB CK625W CKB RSTB VDD_AUX 0 sg13g2_dfrbp_1
cck CK 0 10f $ wire estimate
cckb CKB 0 5f $ wire estimate

* words, PRBS7 (x^7 + x^6 + 1, seed 1111111), bit k of word n is bit 8n + k
* word n is at the flip-flop inputs from 1.4 + 3.2 (n - 1) ns to 1.4 + 3.2 n ns
.include $ROOT/benches/ser8to4_bits.spice
rword0 word_src0 W0 1k
rword1 word_src1 W1 1k
rword2 word_src2 W2 1k
rword3 word_src3 W3 1k
rword4 word_src4 W4 1k
rword5 word_src5 W5 1k
rword6 word_src6 W6 1k
rword7 word_src7 W7 1k

* launch flip-flops
xlaunch0 D0 D0B CK W0 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch1 D1 D1B CK W1 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch2 D2 D2B CK W2 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch3 D3 D3B CK W3 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch4 D4 D4B CK W4 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch5 D5 D5B CK W5 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch6 D6 D6B CK W6 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xlaunch7 D7 D7B CK W7 RSTB VDD_AUX 0 sg13g2_dfrbp_1

xser D0 D1 D2 D3 D4 D5 D6 D7 CK CKB O0_P O0_N O1_P O1_N O2_P O2_N O3_P O3_N VDD 0 ser8to4

* rank-1 multiplexers as in the lane
xrank1a O0_P O0_N O2_P O2_N K0A_P K0A_N R1A_P R1A_N HALF VBN VDD_AUX 0 mcml_mux2
xrank1b O1_P O1_N O3_P O3_N K0B_P K0B_N R1B_P R1B_N HALF VBN VDD_AUX 0 mcml_mux2
cwire0_p O0_P 0 4f $ wire estimate, 20 um
cwire0_n O0_N 0 4f $ wire estimate, 20 um
cwire1_p O1_P 0 4f $ wire estimate, 20 um
cwire1_n O1_N 0 4f $ wire estimate, 20 um
cwire2_p O2_P 0 4f $ wire estimate, 20 um
cwire2_n O2_N 0 4f $ wire estimate, 20 um
cwire3_p O3_P 0 4f $ wire estimate, 20 um
cwire3_n O3_N 0 4f $ wire estimate, 20 um
cr1a_p R1A_P 0 10f $ rank-2 input estimate
cr1a_n R1A_N 0 10f $ rank-2 input estimate
cr1b_p R1B_P 0 10f $ rank-2 input estimate
cr1b_n R1B_N 0 10f $ rank-2 input estimate

.tran 20p 35.4n

.control
run
let half = vdd / 2
let words = 9
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0

meas tran ser_current avg i(vsup) from=4n to=33n
let ser_current_ua = -ser_current * 1e6
meas tran tree_current avg i(vtree) from=4n to=33n
let ck625tree_ma = -tree_current * 1e3
let ckint = v(xrank1a.ckp) - v(xrank1a.ckn)

* Ok shows D(k) of word n after the n-th CK fall and D(k+4) of word n after the next CK rise.
* Each output is sampled at the first rise of rank 1's own clock after every CK edge, where the rank-1
* masters close, and timed where its bit changes.
* rank1_errors checks the rank-1 outputs, which show D1 (O0, O1) in the CK625 high half after that rise and D2 (O2, O3) in the low half.
let errors = 0
let rank1_errors = 0
let bits = 0
let clk_to_q_max = 0
let clk_to_q_min = 1
let setup = 1
let hold = 1
let n = 0
while n < words
  let side = 0
  while side < 2
    if side = 0
      meas tran ck_edge when v(CK)=half fall=$&n+1
      let offset = 0
      let previous_offset = -4
    else
      meas tran ck_edge when v(CK)=half rise=$&n+2
      let offset = 4
      let previous_offset = 0
    end
    meas tran sample when ckint=0 rise=1 from=$&ck_edge
    let k = 0
    while k < 4
      set pos = "O{$&k}_P"
      set neg = "O{$&k}_N"
      let expected = pattern[8 * n + k + offset]
      meas tran p_level find v($pos) at=$&sample
      meas tran n_level find v($neg) at=$&sample
      let bit = 0
      if p_level > half
        let bit = 1
      end
      let bit_n = 1
      if n_level > half
        let bit_n = 0
      end
      if abs(bit - expected) + abs(bit_n - expected) > 0
        let errors = errors + 1
      end
      let bits = bits + 1
      let rank_time = sample + 0.6n
      if k > 1
        let rank_time = sample + 1.4n
      end
      set rank_p = "R1A_P"
      set rank_n = "R1A_N"
      if k - 2 * floor(k / 2) = 1
        set rank_p = "R1B_P"
        set rank_n = "R1B_N"
      end
      meas tran rank_p_level find v($rank_p) at=$&rank_time
      meas tran rank_n_level find v($rank_n) at=$&rank_time
      let rank_bit = 0
      if rank_p_level > rank_n_level
        let rank_bit = 1
      end
      if rank_bit <> expected
        let rank1_errors = rank1_errors + 1
      end
      if 8 * n + k + previous_offset >= 0
        if pattern[8 * n + k + previous_offset] <> expected
          meas tran tc when v($pos)=v($neg) cross=1 from=$&ck_edge to=$&sample
          meas tran sample_before when ckint=0 rise=LAST to=$&tc
          let delay = tc - ck_edge
          let clk_to_q_max = max(clk_to_q_max, delay)
          let clk_to_q_min = min(clk_to_q_min, delay)
          let setup = min(setup, sample - tc)
          let hold = min(hold, tc - sample_before)
        end
      end
      let k = k + 1
    end
    let side = side + 1
  end
  let n = n + 1
end

* launch side, D4 to D7 change just after the CK rise that closes their latches (internal node show_first falling)
let in_setup = 1
let in_hold = 1
let n = 1
while n < words
  meas tran ck_edge when v(CK)=half rise=$&n+1
  let k = 4
  while k < 8
    if pattern[8 * n + k] <> pattern[8 * (n - 1) + k]
      set name = "D{$&k}"
      meas tran td when v($name)=half cross=1 from=$&ck_edge
      meas tran close_before when v(xser.show_first)=half fall=LAST to=$&td
      meas tran close_after when v(xser.show_first)=half fall=1 from=$&td
      let in_hold = min(in_hold, td - close_before)
      let in_setup = min(in_setup, close_after - td)
    end
    let k = k + 1
  end
  let n = n + 1
end

let clk_to_q_ps = clk_to_q_max * 1e12
let clk_to_q_min_ps = clk_to_q_min * 1e12
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let in_setup_ps = in_setup * 1e12
let in_hold_ps = in_hold * 1e12
print clk_to_q_ps clk_to_q_min_ps setup_ps hold_ps in_setup_ps in_hold_ps ser_current_ua ck625tree_ma
print errors rank1_errors bits
.endc
.end
