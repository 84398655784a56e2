* far die sampling phase against the deskew code, the near die's two lines as bench sources
.include header.spice
.include cells.spice
.include $ROOT/benches/lane_loads.spice
.include $ROOT/channel/channel.spice
.include timing_stimulus.spice

* supplies ramped from zero, as in the lane
vrx vdd_rx 0 pwl(0 0 1n {vdd})
vrxc vdd_rxc 0 pwl(0 0 1n {vdd})
vnb vdd_nb 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 1n {vdd})
ren en_src en 1k
vhalf half 0 0
iref_f iref_far 0 pwl(0 0 0.5n 0 0.6n {50u*iref_scale})
rref_f iref_far 0 1meg
cref_f iref_far 0 1p

* near die: data and clock lines as driver-like sources, 50 ohm legs, the clock edges in the data eye
* centre as the replica cell sends them; the neighbours are quiet
rvp data_p_src vn_p 50
rvn data_n_src vn_n 50
rcp clock_p_src ck_p 50
rcn clock_n_src ck_n 50
va1 quiet_p 0 pwl(0 0 1n {vdd})
va2 quiet_n 0 pwl(0 0 1n {vdd-0.3})
ra1p quiet_p a1_p 50
ra1n quiet_n a1_n 50
ra2p quiet_p a2_p 50
ra2n quiet_n a2_n 50

xchannel a1_p a1_n vn_p vn_n a2_p a2_n ck_p ck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel
xpad_f1p f1_p vdd_nb 0 pad_esd
xpad_f1n f1_n vdd_nb 0 pad_esd
xpad_f2p f2_p vdd_nb 0 pad_esd
xpad_f2n f2_n vdd_nb 0 pad_esd

* far die
xbias_f iref_far en half vbn_f ib_f vdd_rxc 0 bias
xpad_rcp rxck_p vdd_rxc 0 pad_esd
xpad_rcn rxck_n vdd_rxc 0 pad_esd
xfclk rxck_p rxck_n fa_p fa_n half vbn_f vdd_rxc 0 fclk_amp
xdeskew fa_p fa_n ds0 ds1 ds2 ds3 ib_f dk_p dk_n en vdd_rxc 0 deskew
xrtree dk_p dk_n
+ rl0_p rl0_n rl1_p rl1_n rl2_p rl2_n rl3_p rl3_n rl4_p rl4_n rl5_p rl5_n rl6_p rl6_n rl7_p rl7_n
+ rdiv_p rdiv_n half vbn_f vdd_rxc 0 rx_ck1250tree
xlr1 rl1_p rl1_n vbn_f vdd_nb 0 ckload
xlr2 rl2_p rl2_n vbn_f vdd_nb 0 ckload
xlr3 rl3_p rl3_n vbn_f vdd_nb 0 ckload
xlr4 rl4_p rl4_n vbn_f vdd_nb 0 ckload
xlr5 rl5_p rl5_n vbn_f vdd_nb 0 ckload
xlr6 rl6_p rl6_n vbn_f vdd_nb 0 ckload
xlr7 rl7_p rl7_n vbn_f vdd_nb 0 ckload
xldiv rdiv_p rdiv_n vbn_f vdd_nb 0 ckload

xpad_rp rx_p vdd_rx 0 pad_esd
xpad_rn rx_n vdd_rx 0 pad_esd
xrxamp rx_p rx_n 0 0 0 0 0 0 ra_p ra_n en half vbn_f vdd_rx 0 rx_amp
xreplica ra_p ra_n ib_f rd_p rd_n en half vbn_f vdd_rx 0 rx_replica
xdemux1 rd_p rd_n rl0_p rl0_n qe_p qe_n qo_p qo_n half vbn_f vdd_rx 0 demux12
cqe_p qe_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqe_n qe_n 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_p qo_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_n qo_n 0 25f $ second-stage demux12 data pair and wire, estimate

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let ra = v(rd_p) - v(rd_n)
let rck = v(xdemux1.ckp) - v(xdemux1.ckn)
wrdata rxtiming.txt ra rck
.endc
.end
