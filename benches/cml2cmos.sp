cml2cmos bench, 1.25 GHz clock and 625 Mb/s PRBS7 data
.include $ROOT/cells/cml2cmos.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup VDD 0 {vdd}
vsup_data VDD_DATA 0 {vdd}
vload VDD_LOAD 0 {vdd}
vstimulus supply 0 {vdd}
ven EN 0 {vdd}
vsup_idle VDD_IDLE 0 {vdd}

* clock from a cml stage, 1.25 GHz
vclock_p clock_src_p supply pulse(-0.55 0 0.2n 60p 60p 340p 800p)
vclock_n clock_src_n supply pulse(0 -0.55 0.2n 60p 60p 340p 800p)
rclock_p clock_src_p CK_P 1.1k
rclock_n clock_src_n CK_N 1.1k
cclock_p CK_P 0 5f $ wire estimate
cclock_n CK_N 0 5f $ wire estimate

xclock CK_P CK_N CK CKB EN VDD 0 cml2cmos

* cmos clock tree input
xload_ck CK_LOAD CK VDD_LOAD 0 sg13g2_inv_4
xload_ckb CKB_LOAD CKB VDD_LOAD 0 sg13g2_inv_4
cwire_ck CK 0 20f $ wire estimate
cwire_ckb CKB 0 20f $ wire estimate
cnext_ck CK_LOAD 0 10f
cnext_ckb CKB_LOAD 0 10f

* data from a cml stage, 625 Mb/s
* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit n from 4 + 1.6 n ns, levels relative to VDD
.include $ROOT/benches/cml2cmos_bits.spice
rdata_p data_src_p D_P 1.1k
rdata_n data_src_n D_N 1.1k
cdata_p D_P 0 5f $ wire estimate
cdata_n D_N 0 5f $ wire estimate

xdata D_P D_N DOUT DOUTB EN VDD_DATA 0 cml2cmos

* a third converter held idle on the same clock
xidle CK_P CK_N IDLE IDLEB 0 VDD_IDLE 0 cml2cmos
cidle IDLE 0 20f $ wire estimate
cidleb IDLEB 0 20f $ wire estimate

* next-stage input and wire
xload_d DOUT_LOAD DOUT VDD_LOAD 0 sg13g2_inv_1
xload_db DOUTB_LOAD DOUTB VDD_LOAD 0 sg13g2_inv_1
cwire_d DOUT 0 20f $ wire estimate
cwire_db DOUTB 0 20f $ wire estimate

.tran 10p 134n

.control
run
let half = vdd / 2

* clock timing, one period well after start-up
meas tran ck_in_rise when v(CK_P)=v(CK_N) rise=10
meas tran ck_in_fall when v(CK_P)=v(CK_N) fall=10
meas tran ck_rise when v(CK)=half rise=10
meas tran ck_fall when v(CK)=half fall=10
meas tran ckb_fall when v(CKB)=half fall=10
meas tran ckb_rise when v(CKB)=half rise=10
meas tran ck_next when v(CK)=half rise=11
let delay_rise_ps = (ck_rise - ck_in_rise) * 1e12
let delay_fall_ps = (ck_fall - ck_in_fall) * 1e12
let duty_pct = (ck_fall - ck_rise) / (ck_next - ck_rise) * 100
let skew_rise_ps = (ckb_fall - ck_rise) * 1e12
let skew_fall_ps = (ckb_rise - ck_fall) * 1e12
meas tran ckb_next when v(CKB)=half fall=11
let duty_b_pct = (ckb_next - ckb_rise) / (ckb_next - ckb_fall) * 100
meas tran ck_current avg i(vsup) from=10n to=90n
let clock_current_ua = -ck_current * 1e6
meas tran dc_current avg i(vsup_data) from=41.2n to=42.2n
let static_current_ua = -dc_current * 1e6
meas tran idle_current avg i(vsup_idle) from=10n to=90n
let idle_current_ua = -idle_current * 1e6
print delay_rise_ps delay_fall_ps duty_pct duty_b_pct skew_rise_ps skew_fall_ps clock_current_ua static_current_ua idle_current_ua

* data check, sampled at three quarters of each bit
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let errors = 0
let k = 0
let bits = length(pattern)
while k < bits
  let t = 4n + (k + 0.75) * 1.6n
  meas tran y find v(DOUT) at=$&t
  meas tran yb find v(DOUTB) at=$&t
  let bit = 0
  if y > half
    let bit = 1
  end
  let bitb = 1
  if yb > half
    let bitb = 0
  end
  if abs(bit - pattern[k]) + abs(bitb - pattern[k]) > 0
    let errors = errors + 1
  end
  let k = k + 1
end
print errors bits
.endc
.end
