* one-UI pulses of the driver through pads and channel, at the far pads
.include header.spice
.include cells.spice
.include $ROOT/channel/channel.spice
.include pulse_stimulus.spice
.option klu

vsup vdd 0 {vdd}
ven en 0 {vdd}
vbal bal 0 0

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias

* driver chain of one line, from a mux2-like source with 50 ohm legs
.subckt chain S_P S_N PAD_P PAD_N HALF BAL VBN VDD VSS
rsp S_P a_p 50
rsn S_N a_n 50
xpre a_p a_n y_p y_n HALF BAL VBN VDD VSS cml_predrv
xdrv y_p y_n PAD_P PAD_N HALF VBN VDD VSS cml_driver
xpadp PAD_P VDD VSS pad_esd
xpadn PAD_N VDD VSS pad_esd
.ends chain

xa1 s_a1_p s_a1_n a1_p a1_n half bal vbn vdd 0 chain
xv s_v_p s_v_n tx_p tx_n half bal vbn vdd 0 chain
xa2 s_a2_p s_a2_n a2_p a2_n half bal vbn vdd 0 chain
xck s_ck_p s_ck_n ck_p ck_n half bal vbn vdd 0 chain

xchannel a1_p a1_n tx_p tx_n a2_p a2_n ck_p ck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel

* far pads, the victim with its data path up to a demux12 held in track
xpf1p f1_p vdd 0 pad_esd
xpf1n f1_n vdd 0 pad_esd
xpfvp rx_p vdd 0 pad_esd
xpfvn rx_n vdd 0 pad_esd
xpf2p f2_p vdd 0 pad_esd
xpf2n f2_n vdd 0 pad_esd
xpfcp rxck_p vdd 0 pad_esd
xpfcn rxck_n vdd 0 pad_esd
$INSTANCE xrxamp rx_amp IN_P=rx_p IN_N=rx_n OS0=0 OS1=0 OS2=0 OS3=0 OS4=0 OS5=0 Y_P=ra_p Y_N=ra_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
$WITH rx_replica $INSTANCE xreplica rx_replica A_P=ra_p A_N=ra_n IB=ib Y_P=rd_p Y_N=rd_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
$WITH rx_replica xibdiode ib ib vdd vdd sg13_lv_pmos w=1u l=0.25u
$WITHOUT rx_replica rib vdd ib 10k
$WITHOUT rx_replica vpath_p ra_p rd_p 0
$WITHOUT rx_replica vpath_n ra_n rd_n 0
vckh ckh 0 {vdd}
vckl ckl 0 {vdd-0.55}
rckp ckh dck_p 458
rckn ckl dck_n 458
xdemux rd_p rd_n dck_p dck_n qe_p qe_n qo_p qo_n half vbn vdd 0 demux12
xdemux_hold qe_p qe_n qo_p qo_n 0 demux12_hold

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* At slow the stepped operating point runs into NaN, so it is found by the transient op from the
* start, as in the lane deck. The ramp lasts exactly as long as the op run.
optran 1 0 0 5e-10 1e-6 1e-6
run
let tx = v(tx_p) - v(tx_n)
let rx = v(rx_p) - v(rx_n)
let rx2 = v(f2_p) - v(f2_n)
let txck = v(ck_p) - v(ck_n)
let ra = v(ra_p) - v(ra_n)
let rd = v(rd_p) - v(rd_n)
wrdata pulse.txt tx rx rx2 txck ra rd
rusage totcputime totiter traniter
.endc
.end
