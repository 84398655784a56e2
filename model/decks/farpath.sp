* far die: forwarded clock from its pad to the first demux12, data from its pad to rx_amp's output
.include header.spice
.include cells.spice
.include $ROOT/benches/lane_loads.spice
.include $ROOT/channel/channel.spice
.include farpath_stimulus.spice

vsup vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
ven en 0 {vdd}

* bias, IB to the deskew
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias

* near die's data and clock lines as driver-like sources with 50 ohm legs, neighbours quiet
rvp s_d_p vn_p 50
rvn s_d_n vn_n 50
rcp s_ck_p ck_p 50
rcn s_ck_n ck_n 50
vqp quiet_p 0 {vdd}
vqn quiet_n 0 {vdd-0.3}
ra1p quiet_p a1_p 50
ra1n quiet_n a1_n 50
ra2p quiet_p a2_p 50
ra2n quiet_n a2_n 50
xpad_vp vn_p vdd_nb 0 pad_esd
xpad_vn vn_n vdd_nb 0 pad_esd
xpad_cp ck_p vdd_nb 0 pad_esd
xpad_cn ck_n vdd_nb 0 pad_esd
xchannel a1_p a1_n vn_p vn_n a2_p a2_n ck_p ck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel
xpad_f1p f1_p vdd_nb 0 pad_esd
xpad_f1n f1_n vdd_nb 0 pad_esd
xpad_f2p f2_p vdd_nb 0 pad_esd
xpad_f2n f2_n vdd_nb 0 pad_esd

* clock path
xpad_rcp rxck_p vdd 0 pad_esd
xpad_rcn rxck_n vdd 0 pad_esd
xfclk rxck_p rxck_n fa_p fa_n en half vbn vdd 0 fclk_amp
xdeskew fa_p fa_n ds0 ds1 ds2 ds3 ib dk_p dk_n en vdd 0 deskew
xrtree dk_p dk_n
+ rl0_p rl0_n rl1_p rl1_n rl2_p rl2_n rl3_p rl3_n rl4_p rl4_n rl5_p rl5_n rl6_p rl6_n rl7_p rl7_n
+ rdiv_p rdiv_n en half vbn vdd 0 rx_ck1250tree
xlr1 rl1_p rl1_n vbn vdd_nb 0 ckload
xlr2 rl2_p rl2_n vbn vdd_nb 0 ckload
xlr3 rl3_p rl3_n vbn vdd_nb 0 ckload
xlr4 rl4_p rl4_n vbn vdd_nb 0 ckload
xlr5 rl5_p rl5_n vbn vdd_nb 0 ckload
xlr6 rl6_p rl6_n vbn vdd_nb 0 ckload
xlr7 rl7_p rl7_n vbn vdd_nb 0 ckload
xldiv rdiv_p rdiv_n vbn vdd_nb 0 ckload

* data path
xpad_rp rx_p vdd 0 pad_esd
xpad_rn rx_n vdd 0 pad_esd
xrxamp rx_p rx_n 0 0 0 0 0 0 ra_p ra_n en half vbn vdd 0 rx_amp
xdemux ra_p ra_n rl0_p rl0_n qe_p qe_n qo_p qo_n half vbn vdd 0 demux12
cqe_p qe_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqe_n qe_n 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_p qo_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_n qo_n 0 25f $ second-stage demux12 data pair and wire, estimate

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let pad_ck = v(rxck_p) - v(rxck_n)
let pin_ck = v(xdemux.ckp) - v(xdemux.ckn)
let pad_d = v(rx_p) - v(rx_n)
let pin_d = v(ra_p) - v(ra_n)
wrdata farpath.txt pad_ck pin_ck pad_d pin_d
rusage totcputime
.endc
.end
