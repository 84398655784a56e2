cml_predrv and cml_driver in half-speed, balanced and idle modes
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml_predrv.spice
.include $ROOT/cells/cml_driver.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/channel/channel.spice

* supplies
vsup VDD 0 {vdd}
vpre VDD VDD_PRE 0
vdrv VDD VDD_DRV 0

* reference current and bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* Half speed to 32 ns, then balanced. Idle from 38 ns, with the switch to full speed at 40 ns.
* Awake from 46 ns with the last bit held, and balanced again from 90 ns.
vhalf HALF_SRC 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vbal BAL_SRC 0 pwl(0 0 32n 0 32.1n {vdd} 46n {vdd} 46.1n 0 90n 0 90.1n {vdd})
ven EN_SRC 0 pwl(0 {vdd} 38n {vdd} 38.1n 0 46n 0 46.1n {vdd})
rhalf HALF_SRC HALF 1k
rbal BAL_SRC BAL 1k
ren EN_SRC EN 1k

* mcml_mux2-like source, PRBS7 (x^7 + x^6 + 1) at 1.25 Gb/s from 0.2 ns, 50 ohm legs, 40 ps edges
.include $ROOT/benches/driver_modes_bits.spice
bsp SRC_P 0 v={vdd}-0.55*(1-v(BIT))
bsn SRC_N 0 v={vdd}-0.55*v(BIT)
rsp SRC_P A_P 50
rsn SRC_N A_N 50

* driver chain
Xpre A_P A_N Y_P Y_N HALF BAL VBN VDD_PRE 0 cml_predrv
Xdrv Y_P Y_N PAD_P PAD_N HALF VBN VDD_DRV 0 cml_driver
Xpadp PAD_P VDD 0 pad_esd
Xpadn PAD_N VDD 0 pad_esd

* quiet neighbours and clock pair
vquiet QUIET 0 {vdd-0.15}
ra1p QUIET A1_P 50
ra1n QUIET A1_N 50
ra2p QUIET A2_P 50
ra2n QUIET A2_N 50
rckp QUIET CK_P 50
rckn QUIET CK_N 50
Xpada1p A1_P VDD 0 pad_esd
Xpada1n A1_N VDD 0 pad_esd
Xpada2p A2_P VDD 0 pad_esd
Xpada2n A2_N VDD 0 pad_esd
Xpadckp CK_P VDD 0 pad_esd
Xpadckn CK_N VDD 0 pad_esd

Xchannel A1_P A1_N PAD_P PAD_N A2_P A2_N CK_P CK_N
+ F1_P F1_N FAR_P FAR_N F2_P F2_N FCK_P FCK_N 0 channel

* unterminated far end
Xfarp FAR_P VDD 0 pad_esd
Xfarn FAR_N VDD 0 pad_esd
Xfar1p F1_P VDD 0 pad_esd
Xfar1n F1_N VDD 0 pad_esd
Xfar2p F2_P VDD 0 pad_esd
Xfar2n F2_N VDD 0 pad_esd
Xfarckp FCK_P VDD 0 pad_esd
Xfarckn FCK_N VDD 0 pad_esd

.control
tran 5p 98n
let pad = v(pad_p) - v(pad_n)
let pad_cm = (v(pad_p) + v(pad_n))/2
let pre = v(y_p) - v(y_n)

* half speed
meas tran pad_max max pad from=4.2n to=31n
meas tran pad_min min pad from=4.2n to=31n
meas tran pre_max max pre from=4.2n to=31n
meas tran pre_min min pre from=4.2n to=31n
meas tran cm_half avg pad_cm from=4.2n to=31n
meas tran i_half avg i(vsup) from=4.2n to=31n

* balanced at half speed
meas tran bal_half avg pad from=36n to=38n
meas tran cm_bal_half avg pad_cm from=36n to=38n

* idle
meas tran i_idle avg i(vsup) from=44n to=46n

* wake at full speed, to 90 % of the settled level of the last bit
let pad_abs = abs(pad)
meas tran settled avg pad_abs from=86n to=90n
let threshold = 0.9*settled
meas tran t_wake when pad_abs=$&threshold rise=1 td=46.1n

* balanced at full speed
meas tran bal_full avg pad from=96n to=98n
meas tran cm_bal_full avg pad_cm from=96n to=98n

let half_swing_mvppd = 1000*(pad_max - pad_min)
let half_predrv_mvppd = 1000*(pre_max - pre_min)
let half_cm_v = cm_half
let half_supply_ma = -1000*i_half
let bal_half_mv = 1000*bal_half
let bal_half_cm_v = cm_bal_half
let bal_mv = 1000*bal_full
let bal_cm_v = cm_bal_full
let idle_supply_ua = -1e6*i_idle
let wake_ns = 1e9*(t_wake - 46.1e-9)
print half_swing_mvppd half_predrv_mvppd half_cm_v half_supply_ma bal_half_mv bal_half_cm_v bal_mv bal_cm_v idle_supply_ua wake_ns
.endc
.end
