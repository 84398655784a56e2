mcml_div2 at 1.25 GHz (625 MHz with half=1), reset release and a balanced (held-off) clock
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/cml2cmos.spice

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 {half*vdd}
.param half=0
.param stretch={1+half}

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
vsupb VDDB 0 {vdd}
xbias IREF EN HALF VBN IB VDDB 0 bias
rib VDDB IB 10k

* CML clock from a 24-unit tree stage (458 ohm legs, 40 ps edges), held balanced from 10 ns on
* half=1 halves the clock rate and stretches every time of the run by two
vphase phase 0 pulse(-1 1 0 40p 40p {400p*stretch-40p} {800p*stretch})
vrun run 0 pwl(0 1 {10n*stretch} 1 {10n*stretch+40p} 0)
bckp srcp 0 v={vdd}-0.275+0.275*v(phase)*v(run)
bckn srcn 0 v={vdd}-0.275-0.275*v(phase)*v(run)
rckp srcp CK_P 458
rckn srcn CK_N 458
cckp CK_P 0 20f
cckn CK_N 0 20f

* RST released at 2.2 ns (CK low), asserted again at 22 ns while the clock is held
vrst RST 0 pwl(0 {vdd} {2.2n*stretch} {vdd} {2.2n*stretch+50p} 0 {22n*stretch} 0 {22n*stretch+50p} {vdd})

xdut CK_P CK_N QA_P QA_N QB_P QB_N RST HALF VBN VDD 0 mcml_div2

* next stages: the CK625 converters
vsupl VDDL 0 {vdd}
xloada QA_P QA_N ya yba EN VDDL 0 cml2cmos
xloadb QB_P QB_N yb ybb EN VDDL 0 cml2cmos
cwqa QA_P 0 10f
cwqa2 QA_N 0 10f
cwqb QB_P 0 10f
cwqb2 QB_N 0 10f

.control
op
let tstop = 32n*(1 + (v(half) gt 0.6))
tran 4p $&tstop
let vck = v(ck_p)-v(ck_n)
let vqa = v(qa_p)-v(qa_n)
let vqb = v(qb_p)-v(qb_n)

* times of the run, twice as long at half=1
let stretch = 1 + (mean(v(half)) gt 0.6)
let t2 = 2.2n*stretch
let t4 = 4n*stretch
let t6 = 6n*stretch
let t10 = 10n*stretch
let t13 = 13n*stretch
let t22 = 22n*stretch
let t25 = 25n*stretch
let t32 = 32n*stretch

* division
meas tran qa1 when vqa=0 rise=2 from=t4
meas tran qa3 when vqa=0 rise=4 from=t4
let fout_mhz = 2/(qa3-qa1)/1e6
meas tran qb1 when vqb=0 rise=1 from=qa1
let qa_qb_ps = (qb1-qa1)*1e12
meas tran ckr when vck=0 rise=1 from=qa1-300p*stretch
let qa_delay_ps = (qa1-ckr)*1e12
meas tran qa_hi max vqa from=t6 to=t10
meas tran qa_lo min vqa from=t6 to=t10
let qa_swing = qa_hi-qa_lo

* first QA edge after reset
meas tran first when vqa=0 rise=1 from=t2
let first_after_release_ps = (first-t2)*1e12

* held clock, RST low: a free run shows as QA crossing zero
meas tran osc_hi max vqa from=t13 to=t22
meas tran osc_lo min vqa from=t13 to=t22
let selfosc_mhz = 0
if osc_hi > 0
  if osc_lo < 0
    meas tran so1 when vqa=0 rise=1 from=t13
    meas tran so2 when vqa=0 rise=3 from=t13
    let selfosc_mhz = 2/(so2-so1)/1e6
  end
end
let selfosc_swing = osc_hi-osc_lo

* held clock, RST high
meas tran rst_hi max vqa from=t25 to=t32
meas tran rst_lo min vqa from=t25 to=t32
meas tran rstb_hi max vqb from=t25 to=t32
let selfosc_rst_mhz = 0
if rst_hi > 0
  if rst_lo < 0
    meas tran sr1 when vqa=0 rise=1 from=t25
    meas tran sr2 when vqa=0 rise=3 from=t25
    let selfosc_rst_mhz = 2/(sr2-sr1)/1e6
  end
end

meas tran isup avg i(vsup) from=t6 to=t10
let idd_ma = -isup*1e3

echo "fout_mhz = $&fout_mhz"
echo "qa_qb_ps = $&qa_qb_ps"
echo "qa_delay_ps = $&qa_delay_ps"
echo "qa_swing = $&qa_swing"
echo "first_after_release_ps = $&first_after_release_ps"
echo "selfosc_mhz = $&selfosc_mhz"
echo "selfosc_swing = $&selfosc_swing"
echo "selfosc_rst_mhz = $&selfosc_rst_mhz"
echo "rst_qa_max = $&rst_hi"
echo "rst_qb_max = $&rstb_hi"
echo "idd_ma = $&idd_ma"
.endc
.end
