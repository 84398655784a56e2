cml_predrv and cml_driver into the channel, PRBS7 at 2.5 Gb/s
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml_predrv.spice
.include $ROOT/cells/cml_driver.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/channel/channel.spice

* supplies, split to measure each cell
vsup VDD 0 {vdd}
vpre VDD VDD_PRE 0
vdrv VDD VDD_DRV 0

* reference current and bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* controls
ven EN 0 {vdd}
vhalf HALF 0 0
* balanced from 56.5 ns to 62 ns, after the swing window
vbal BAL 0 pwl(0 0 56.5n 0 56.6n {vdd} 62n {vdd} 62.1n 0)

* mcml_mux2-like source, PRBS7 (x^7 + x^6 + 1) from 0.2 ns, 0.55 V below vdd, 50 ohm legs, 40 ps edges
.include $ROOT/benches/driver_bits.spice
bsp SRC_P 0 v={vdd}-0.55*(1-v(BIT))
bsn SRC_N 0 v={vdd}-0.55*v(BIT)
rsp SRC_P A_P 50
rsn SRC_N A_N 50

* driver chain
Xpre A_P A_N Y_P Y_N HALF BAL VBN VDD_PRE 0 cml_predrv
Xdrv Y_P Y_N PAD_P PAD_N HALF VBN VDD_DRV 0 cml_driver
Xpadp PAD_P VDD 0 pad_esd
Xpadn PAD_N VDD 0 pad_esd

* quiet neighbours and clock pair, held at the line level through 50 ohm legs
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
tran 5p 72n 0 20p
let pad = v(pad_p) - v(pad_n)
let far = v(far_p) - v(far_n)

* one full pattern period after the line has settled
meas tran pad_max max pad from=4.4n to=55.2n
meas tran pad_min min pad from=4.4n to=55.2n
meas tran far_max max far from=4.4n to=55.2n
meas tran far_min min far from=4.4n to=55.2n
meas tran i_all avg i(vsup) from=4.4n to=55.2n
meas tran i_pre avg i(vpre) from=4.4n to=55.2n
meas tran i_drv avg i(vdrv) from=4.4n to=55.2n

* VBN before BAL and its lowest point after the release
meas tran vbn_before avg v(vbn) from=50n to=56n
meas tran vbn_low min v(vbn) from=62n to=72n
meas tran bal_pad avg pad from=60n to=62n

let swing_pp_mvppd = 1000*(pad_max - pad_min)
let far_mvppd = 1000*(far_max - far_min)
let supply_ma = -1000*i_all
let predrv_ma = 1000*i_pre
let driver_ma = 1000*i_drv
let vbn_dip_mv = 1000*(vbn_before - vbn_low)
let bal_mv = 1000*bal_pad
print swing_pp_mvppd far_mvppd supply_ma predrv_ma driver_ma vbn_dip_mv bal_mv

* settled levels over one pattern period
* Every run of four or more equal bits gives one level, the mean of the middle half of its last
* bit at the pad. The source's bits start at 0.2 ns, and the pad lags them by pad_delay. The
* period is bits 13 to 139 (5.4 to 56.2 ns), which begins and ends on a change, so no run is cut.
linearize pad bit
meas tran pad_delay trig bit val=0.5 fall=2 targ pad val=0 fall=2
let ui = 400p
let time_step = time[1] - time[0]
let first_bit = 13
let last_bit = 139
let high_sum = 0
let high_runs = 0
let low_sum = 0
let low_runs = 0
let run_length = 1
let k = first_bit + 1
while k le last_bit + 1
  let bit_before = bit[floor((0.2n + (k - 0.5)*ui)/time_step + 0.5)] gt 0.5
  let bit_now = bit[floor((0.2n + (k + 0.5)*ui)/time_step + 0.5)] gt 0.5
  if bit_now = bit_before
    let run_length = run_length + 1
  else
    if run_length ge 4
      let window_start = floor((0.2n + (k - 0.75)*ui + pad_delay)/time_step + 0.5)
      let window_end = floor((0.2n + (k - 0.25)*ui + pad_delay)/time_step + 0.5)
      let level = mean(pad[window_start,window_end])
      if bit_before
        let high_sum = high_sum + level
        let high_runs = high_runs + 1
      else
        let low_sum = low_sum + level
        let low_runs = low_runs + 1
      end
    end
    let run_length = 1
  end
  let k = k + 1
end
let high_mv = 1000*high_sum/high_runs
let low_mv = 1000*low_sum/low_runs
let swing_mvppd = high_mv - low_mv
let pad_delay_ps = 1e12*pad_delay
print pad_delay_ps high_runs low_runs high_mv low_mv swing_mvppd
.endc
.end
