mcml_div2 at 1.25 GHz, reset release and a balanced (held-off) clock
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/cml2cmos.spice

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
vsupb VDDB 0 {vdd}
xbias IREF EN HALF VBN IB VDDB 0 bias
rib VDDB IB 10k

* CML clock from a 24-unit tree stage (458 ohm legs, 40 ps edges), held balanced from 10 ns on
vphase phase 0 pulse(-1 1 0 40p 40p 360p 800p)
vrun run 0 pwl(0 1 10n 1 10.04n 0)
bckp srcp 0 v={vdd}-0.275+0.275*v(phase)*v(run)
bckn srcn 0 v={vdd}-0.275-0.275*v(phase)*v(run)
rckp srcp CK_P 458
rckn srcn CK_N 458
cckp CK_P 0 20f
cckn CK_N 0 20f

* RST released at 2.2 ns (CK low), asserted again at 22 ns while the clock is held
vrst RST 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 22n 0 22.05n {vdd})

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
tran 4p 32n
let vck = v(ck_p)-v(ck_n)
let vqa = v(qa_p)-v(qa_n)
let vqb = v(qb_p)-v(qb_n)

* division
meas tran qa1 when vqa=0 rise=2 from=4n
meas tran qa3 when vqa=0 rise=4 from=4n
let fout_mhz = 2/(qa3-qa1)/1e6
meas tran qb1 when vqb=0 rise=1 from=qa1
let qa_qb_ps = (qb1-qa1)*1e12
meas tran ckr when vck=0 rise=1 from=qa1-300p
let qa_delay_ps = (qa1-ckr)*1e12
meas tran qa_hi max vqa from=6n to=10n
meas tran qa_lo min vqa from=6n to=10n
let qa_swing = qa_hi-qa_lo

* first QA edge after reset
meas tran first when vqa=0 rise=1 from=2.2n
let first_after_release_ps = (first-2.2n)*1e12

* held clock, RST low: a free run shows as QA crossing zero
meas tran osc_hi max vqa from=13n to=22n
meas tran osc_lo min vqa from=13n to=22n
let selfosc_mhz = 0
if osc_hi > 0
  if osc_lo < 0
    meas tran so1 when vqa=0 rise=1 from=13n
    meas tran so2 when vqa=0 rise=3 from=13n
    let selfosc_mhz = 2/(so2-so1)/1e6
  end
end
let selfosc_swing = osc_hi-osc_lo

* held clock, RST high
meas tran rst_hi max vqa from=25n to=32n
meas tran rst_lo min vqa from=25n to=32n
meas tran rstb_hi max vqb from=25n to=32n
let selfosc_rst_mhz = 0
if rst_hi > 0
  if rst_lo < 0
    meas tran sr1 when vqa=0 rise=1 from=25n
    meas tran sr2 when vqa=0 rise=3 from=25n
    let selfosc_rst_mhz = 2/(sr2-sr1)/1e6
  end
end

meas tran isup avg i(vsup) from=6n to=10n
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
