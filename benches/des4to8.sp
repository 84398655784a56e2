des4to8 with cml2cmos drivers and kit word flip-flops, 64 PRBS7 bits and a sampling sweep
.include $ROOT/cells/des4to8.spice
.include $ROOT/cells/cml2cmos.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup VDD 0 {vdd}
vaux VDD_AUX 0 {vdd}
vstimulus supply 0 {vdd}

* CK625r from the CMOS tree, 625 MHz rail pair
vck625_p ck625_src_p 0 pulse(0 {vdd} 0.4n 40p 40p 760p 1.6n)
vck625_n ck625_src_n 0 pulse({vdd} 0 0.4n 40p 40p 760p 1.6n)
rck625_p ck625_src_p CK625_P 150
rck625_n ck625_src_n CK625_N 150
cck625_p CK625_P 0 15f $ wire estimate
cck625_n CK625_N 0 15f $ wire estimate

* word clock, CK625r divided by a kit flip-flop on the falling edge of CK625r
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_src RSTB 1k
xword CK CKB CK625_N CKB RSTB VDD_AUX 0 sg13g2_dfrbp_1
cck CK 0 10f $ wire estimate
cckb CKB 0 5f $ wire estimate

* four CML streams at 625 Mb/s into cml2cmos, slot m is sampled at the CK edge that follows the CK625r fall at 2.8 + 1.6 m ns
* slots 0 to 15 carry 64 PRBS7 bits (x^7 + x^6 + 1, seed 1111111) and change 0.75 ns before their CK625r fall
* A(j) carries bit 8p + j in slot 2p (CK rise p) and bit 8p + j + 4 in slot 2p + 1 (the following CK fall)
* slots 16 to 25 toggle, and each change comes 14 ps later than the last, from 70 ps before the CK625r fall, in the order A0 to A3
vstream0_p stream0_p supply pwl(
+ 0 0 5.250n 0 5.300n -0.55 10.050n -0.55 10.100n 0 11.650n 0
+ 11.700n -0.55 14.850n -0.55 14.900n 0 16.450n 0 16.500n -0.55 19.650n -0.55
+ 19.700n 0 22.850n 0 22.900n -0.55 24.450n -0.55 24.500n 0 28.330n 0
+ 28.380n -0.55 29.930n -0.55 29.980n 0 31.586n 0 31.636n -0.55 33.186n -0.55
+ 33.236n 0 34.842n 0 34.892n -0.55 36.442n -0.55 36.492n 0 38.098n 0
+ 38.148n -0.55 39.698n -0.55 39.748n 0 41.354n 0 41.404n -0.55 42.954n -0.55
+ 43.004n 0)
vstream0_n stream0_n supply pwl(
+ 0 -0.55 5.250n -0.55 5.300n 0 10.050n 0 10.100n -0.55 11.650n -0.55
+ 11.700n 0 14.850n 0 14.900n -0.55 16.450n -0.55 16.500n 0 19.650n 0
+ 19.700n -0.55 22.850n -0.55 22.900n 0 24.450n 0 24.500n -0.55 28.330n -0.55
+ 28.380n 0 29.930n 0 29.980n -0.55 31.586n -0.55 31.636n 0 33.186n 0
+ 33.236n -0.55 34.842n -0.55 34.892n 0 36.442n 0 36.492n -0.55 38.098n -0.55
+ 38.148n 0 39.698n 0 39.748n -0.55 41.354n -0.55 41.404n 0 42.954n 0
+ 43.004n -0.55)
vstream1_p stream1_p supply pwl(
+ 0 0 5.250n 0 5.300n -0.55 6.850n -0.55 6.900n 0 8.450n 0
+ 8.500n -0.55 11.650n -0.55 11.700n 0 13.250n 0 13.300n -0.55 14.850n -0.55
+ 14.900n 0 19.650n 0 19.700n -0.55 21.250n -0.55 21.300n 0 26.050n 0
+ 26.100n -0.55 28.344n -0.55 28.394n 0 29.944n 0 29.994n -0.55 31.600n -0.55
+ 31.650n 0 33.200n 0 33.250n -0.55 34.856n -0.55 34.906n 0 36.456n 0
+ 36.506n -0.55 38.112n -0.55 38.162n 0 39.712n 0 39.762n -0.55 41.368n -0.55
+ 41.418n 0 42.968n 0 43.018n -0.55)
vstream1_n stream1_n supply pwl(
+ 0 -0.55 5.250n -0.55 5.300n 0 6.850n 0 6.900n -0.55 8.450n -0.55
+ 8.500n 0 11.650n 0 11.700n -0.55 13.250n -0.55 13.300n 0 14.850n 0
+ 14.900n -0.55 19.650n -0.55 19.700n 0 21.250n 0 21.300n -0.55 26.050n -0.55
+ 26.100n 0 28.344n 0 28.394n -0.55 29.944n -0.55 29.994n 0 31.600n 0
+ 31.650n -0.55 33.200n -0.55 33.250n 0 34.856n 0 34.906n -0.55 36.456n -0.55
+ 36.506n 0 38.112n 0 38.162n -0.55 39.712n -0.55 39.762n 0 41.368n 0
+ 41.418n -0.55 42.968n -0.55 43.018n 0)
vstream2_p stream2_p supply pwl(
+ 0 0 5.250n 0 5.300n -0.55 14.850n -0.55 14.900n 0 16.450n 0
+ 16.500n -0.55 24.450n -0.55 24.500n 0 28.358n 0 28.408n -0.55 29.958n -0.55
+ 30.008n 0 31.614n 0 31.664n -0.55 33.214n -0.55 33.264n 0 34.870n 0
+ 34.920n -0.55 36.470n -0.55 36.520n 0 38.126n 0 38.176n -0.55 39.726n -0.55
+ 39.776n 0 41.382n 0 41.432n -0.55 42.982n -0.55 43.032n 0)
vstream2_n stream2_n supply pwl(
+ 0 -0.55 5.250n -0.55 5.300n 0 14.850n 0 14.900n -0.55 16.450n -0.55
+ 16.500n 0 24.450n 0 24.500n -0.55 28.358n -0.55 28.408n 0 29.958n 0
+ 30.008n -0.55 31.614n -0.55 31.664n 0 33.214n 0 33.264n -0.55 34.870n -0.55
+ 34.920n 0 36.470n 0 36.520n -0.55 38.126n -0.55 38.176n 0 39.726n 0
+ 39.776n -0.55 41.382n -0.55 41.432n 0 42.982n 0 43.032n -0.55)
vstream3_p stream3_p supply pwl(
+ 0 0 3.650n 0 3.700n -0.55 8.450n -0.55 8.500n 0 10.050n 0
+ 10.100n -0.55 11.650n -0.55 11.700n 0 14.850n 0 14.900n -0.55 18.050n -0.55
+ 18.100n 0 22.850n 0 22.900n -0.55 24.450n -0.55 24.500n 0 26.050n 0
+ 26.100n -0.55 28.372n -0.55 28.422n 0 29.972n 0 30.022n -0.55 31.628n -0.55
+ 31.678n 0 33.228n 0 33.278n -0.55 34.884n -0.55 34.934n 0 36.484n 0
+ 36.534n -0.55 38.140n -0.55 38.190n 0 39.740n 0 39.790n -0.55 41.396n -0.55
+ 41.446n 0 42.996n 0 43.046n -0.55)
vstream3_n stream3_n supply pwl(
+ 0 -0.55 3.650n -0.55 3.700n 0 8.450n 0 8.500n -0.55 10.050n -0.55
+ 10.100n 0 11.650n 0 11.700n -0.55 14.850n -0.55 14.900n 0 18.050n 0
+ 18.100n -0.55 22.850n -0.55 22.900n 0 24.450n 0 24.500n -0.55 26.050n -0.55
+ 26.100n 0 28.372n 0 28.422n -0.55 29.972n -0.55 30.022n 0 31.628n 0
+ 31.678n -0.55 33.228n -0.55 33.278n 0 34.884n 0 34.934n -0.55 36.484n -0.55
+ 36.534n 0 38.140n 0 38.190n -0.55 39.740n -0.55 39.790n 0 41.396n 0
+ 41.446n -0.55 42.996n -0.55 43.046n 0)
rstream0_p stream0_p S0_P 1.1k
rstream0_n stream0_n S0_N 1.1k
rstream1_p stream1_p S1_P 1.1k
rstream1_n stream1_n S1_N 1.1k
rstream2_p stream2_p S2_P 1.1k
rstream2_n stream2_n S2_N 1.1k
rstream3_p stream3_p S3_P 1.1k
rstream3_n stream3_n S3_N 1.1k
xconv0 S0_P S0_N A0 A0B VDD_AUX 0 cml2cmos
xconv1 S1_P S1_N A1 A1B VDD_AUX 0 cml2cmos
xconv2 S2_P S2_N A2 A2B VDD_AUX 0 cml2cmos
xconv3 S3_P S3_N A3 A3B VDD_AUX 0 cml2cmos
cwire_a0 A0 0 6f $ wire estimate, 30 um
cwire_a1 A1 0 6f $ wire estimate, 30 um
cwire_a2 A2 0 6f $ wire estimate, 30 um
cwire_a3 A3 0 6f $ wire estimate, 30 um

xdes A0 A1 A2 A3 CK CKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD 0 des4to8

* word flip-flops as in the lane
xcapture0 C0 C0B CK Q0 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture1 C1 C1B CK Q1 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture2 C2 C2B CK Q2 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture3 C3 C3B CK Q3 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture4 C4 C4B CK Q4 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture5 C5 C5B CK Q5 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture6 C6 C6B CK Q6 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xcapture7 C7 C7B CK Q7 RSTB VDD_AUX 0 sg13g2_dfrbp_1
cwire_q0 Q0 0 6f $ wire estimate, 30 um
cwire_q1 Q1 0 6f $ wire estimate, 30 um
cwire_q2 Q2 0 6f $ wire estimate, 30 um
cwire_q3 Q3 0 6f $ wire estimate, 30 um
cwire_q4 Q4 0 6f $ wire estimate, 30 um
cwire_q5 Q5 0 6f $ wire estimate, 30 um
cwire_q6 Q6 0 6f $ wire estimate, 30 um
cwire_q7 Q7 0 6f $ wire estimate, 30 um

.tran 20p 45.2n

.control
run
let half = vdd / 2
let periods = 8
let sweep_periods = 5
let step = 14p
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
compose sweep values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0

meas tran des_current avg i(vsup) from=4n to=28n
let des_current_ua = -des_current * 1e6

* words, read at the CK rise that captures them
let errors = 0
let bits = 0
let clk_to_q = 0
let q_setup = 1
let q_hold = 1
let p = 0
while p < periods
  meas tran fall_edge when v(CK)=half fall=$&p+1
  meas tran rise_before when v(CK)=half rise=$&p+1
  meas tran rise_after when v(CK)=half rise=$&p+2
  let k = 0
  while k < 8
    set name = "Q{$&k}"
    let expected = pattern[8 * p + k]
    meas tran level find v($name) at=$&rise_after
    let bit = 0
    if level > half
      let bit = 1
    end
    if bit <> expected
      let errors = errors + 1
    end
    let bits = bits + 1
    if p > 0
      if pattern[8 * (p - 1) + k] <> expected
        meas tran tq when v($name)=half cross=1 from=$&fall_edge to=$&rise_after
        let clk_to_q = max(clk_to_q, tq - fall_edge)
        let q_setup = min(q_setup, rise_after - tq)
        let q_hold = min(q_hold, tq - rise_before)
      end
    end
    let k = k + 1
  end
  let p = p + 1
end

* sweep, offset is the lead of the A change over the CK edge at the pins
* A must be stable from setup_ps before to hold_ps after each CK edge, where setup_ps is the largest lead of a missed
* change and hold_ps the largest lag of a change that was still caught, both to within one sweep step
let new_rise = 1
let old_rise = -1
let new_fall = 1
let old_fall = -1
let q = 0
while q < 2 * sweep_periods
  let p = periods + floor(q / 2)
  if q - 2 * floor(q / 2) = 0
    meas tran ck_edge when v(CK)=half rise=$&p+1
  else
    meas tran ck_edge when v(CK)=half fall=$&p+1
  end
  meas tran read_time when v(CK)=half rise=$&p+2
  let window_start = ck_edge - 0.8n
  let window_end = ck_edge + 0.8n
  let j = 0
  while j < 4
    set input = "A{$&j}"
    meas tran ta when v($input)=half cross=1 from=$&window_start to=$&window_end
    let offset = ck_edge - ta
    if q - 2 * floor(q / 2) = 0
      set name = "Q{$&j}"
    else
      let output = j + 4
      set name = "Q{$&output}"
    end
    meas tran level find v($name) at=$&read_time
    let bit = 0
    if level > half
      let bit = 1
    end
    let captured_new = 0
    if bit = sweep[4 * q + j]
      let captured_new = 1
    end
    if q - 2 * floor(q / 2) = 0
      if captured_new = 1
        let new_rise = min(new_rise, offset)
      else
        let old_rise = max(old_rise, offset)
      end
    else
      if captured_new = 1
        let new_fall = min(new_fall, offset)
      else
        let old_fall = max(old_fall, offset)
      end
    end
    let j = j + 1
  end
  let q = q + 1
end

if (new_rise < 1) & (new_fall < 1) & (old_rise > -1) & (old_fall > -1)
  let setup_ps = max(old_rise, old_fall) * 1e12
  let hold_ps = -min(new_rise, new_fall) * 1e12
  let step_ps = step * 1e12
  print setup_ps hold_ps step_ps
else
  echo "error: the sweep did not bracket both sampling edges"
end
let clk_to_q_ps = clk_to_q * 1e12
let q_setup_ps = q_setup * 1e12
let q_hold_ps = q_hold * 1e12
print clk_to_q_ps q_setup_ps q_hold_ps des_current_ua
print errors bits
.endc
.end
