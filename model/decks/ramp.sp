* data path after rx_amp: static trip points on a slow triangle
.include header.spice
.include cells.spice
.include ramp_stimulus.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vhalf half 0 0

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias

* clock from a tree leaf, data from rx_amp, each through its stage's load resistance
rckp s_ck_p ck_p 458
rckn s_ck_n ck_n 458
rdp s_d_p d_p 550
rdn s_d_n d_n 550

* the data path's replica, where there is one, decides first, so the sensitivity is taken at its input
$WITH rx_replica $INSTANCE xreplica rx_replica A_P=d_p A_N=d_n IB=ib Y_P=rd_p Y_N=rd_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
$WITH rx_replica xibdiode ib ib vdd vdd sg13_lv_pmos w=1u l=0.25u
$WITHOUT rx_replica rib vdd ib 10k
$WITHOUT rx_replica vpath_p d_p rd_p 0
$WITHOUT rx_replica vpath_n d_n rd_n 0
xdemux rd_p rd_n ck_p ck_n qe_p qe_n qo_p qo_n half vbn vdd 0 demux12
xdemux_hold qe_p qe_n qo_p qo_n 0 demux12_hold
cqe_p qe_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqe_n qe_n 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_p qo_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_n qo_n 0 25f $ second-stage demux12 data pair and wire, estimate


.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let ck = v(xdemux.ckp) - v(xdemux.ckn)
let qe = v(qe_p) - v(qe_n)
wrdata ramp.txt ck qe
rusage totcputime totiter traniter
.endc
.end
