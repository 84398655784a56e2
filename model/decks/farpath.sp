* far die: forwarded clock from its pad to the first demux12's clock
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

* near die's clock line as a driver-like source with 50 ohm legs, the other lines quiet
rcp s_ck_p ck_p 50
rcn s_ck_n ck_n 50
vqp quiet_p 0 {vdd}
vqn quiet_n 0 {vdd-0.3}
ra1p quiet_p a1_p 50
ra1n quiet_n a1_n 50
ra2p quiet_p a2_p 50
ra2n quiet_n a2_n 50
rvp quiet_p vn_p 50
rvn quiet_n vn_n 50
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
$INSTANCE xfclk fclk_amp IN_P=rxck_p IN_N=rxck_n Y_P=fa_p Y_N=fa_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
$INSTANCE xdeskew deskew A_P=fa_p A_N=fa_n DS0=ds0 DS1=ds1 DS2=ds2 DS3=ds3 IB=ib Y_P=dk_p Y_N=dk_n EN?=en VDD=vdd VSS=0
$INSTANCE xrtree rx_ck1250tree CK_P=dk_p CK_N=dk_n L0_P=rl0_p L0_N=rl0_n L1_P=rl1_p L1_N=rl1_n L2_P=rl2_p L2_N=rl2_n L3_P=rl3_p L3_N=rl3_n L4_P=rl4_p L4_N=rl4_n L5_P=rl5_p L5_N=rl5_n L6_P=rl6_p L6_N=rl6_n L7_P=rl7_p L7_N=rl7_n DIV_P=rdiv_p DIV_N=rdiv_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
xlr1 rl1_p rl1_n vbn vdd_nb 0 ckload
xlr2 rl2_p rl2_n vbn vdd_nb 0 ckload
xlr3 rl3_p rl3_n vbn vdd_nb 0 ckload
xlr4 rl4_p rl4_n vbn vdd_nb 0 ckload
xlr5 rl5_p rl5_n vbn vdd_nb 0 ckload
xlr6 rl6_p rl6_n vbn vdd_nb 0 ckload
xlr7 rl7_p rl7_n vbn vdd_nb 0 ckload
xldiv rdiv_p rdiv_n vbn vdd_nb 0 ckload

* first demux12 with its data input held
xpad_rp rx_p vdd 0 pad_esd
xpad_rn rx_n vdd 0 pad_esd
vdh dh 0 {vdd}
vdl dl 0 {vdd-0.55}
rdp dh dd_p 550
rdn dl dd_n 550
xdemux dd_p dd_n rl0_p rl0_n qe_p qe_n qo_p qo_n half vbn vdd 0 demux12
xdemux_hold qe_p qe_n qo_p qo_n 0 demux12_hold
cqe_p qe_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqe_n qe_n 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_p qo_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_n qo_n 0 25f $ second-stage demux12 data pair and wire, estimate

* With the far tree's loads in three segments, every way to the operating point failed at slow_cold in
* half rate. A gigaohm from every node to ground lets it through, as in the lane deck.
.options rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let pad_ck = v(rxck_p) - v(rxck_n)
let pin_ck = v(xdemux.ckp) - v(xdemux.ckn)
wrdata farpath.txt pad_ck pin_ck
rusage totcputime totiter traniter
.endc
.end
