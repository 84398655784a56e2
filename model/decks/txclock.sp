* near die: forwarded clock against the data at the TX pads, the data lane sending 1010 on I
.include header.spice
.include cells.spice
.include $ROOT/benches/lane_loads.spice
.include $ROOT/channel/channel.spice

vsup vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
ven en 0 {vdd}
vhalf half 0 0
vbal bal 0 0

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias
rib vdd ib 10k

* I and Q at 1.25 GHz, Q 200 ps late, 50 ohm a leg
vip ip_src 0 pulse(0.4 0.8 0 50p 50p 350p 800p)
vin in_src 0 pulse(0.8 0.4 0 50p 50p 350p 800p)
vqp qp_src 0 pulse(0.4 0.8 200p 50p 50p 350p 800p)
vqn qn_src 0 pulse(0.8 0.4 200p 50p 50p 350p 800p)
rip ip_src ck_i_p 50
rin in_src ck_i_n 50
rqp qp_src ck_q_p 50
rqn qn_src ck_q_n 50

* I path to the data lane's rank 2, the other lanes and the divider as clock loads
xckin_i ck_i_p ck_i_n ick_p ick_n vbn vdd 0 clk_rx_in
xitree ick_p ick_n
+ il0_p il0_n il1_p il1_n il2_p il2_n il3_p il3_n il4_p il4_n il5_p il5_n il6_p il6_n il7_p il7_n
+ idiv_p idiv_n half vbn vdd 0 tx_itree
xli1 il1_p il1_n vbn vdd_nb 0 ckload
xli2 il2_p il2_n vbn vdd_nb 0 ckload
xli3 il3_p il3_n vbn vdd_nb 0 ckload
xli4 il4_p il4_n vbn vdd_nb 0 ckload
xli5 il5_p il5_n vbn vdd_nb 0 ckload
xli6 il6_p il6_n vbn vdd_nb 0 ckload
xli7 il7_p il7_n vbn vdd_nb 0 ckload
xldiv idiv_p idiv_n vbn vdd_nb 0 ckload

* data lane from rank 2, its inputs held at one and zero so that it sends 1010
xrank2 vdd 0 0 vdd il0_p il0_n r2_p r2_n half vbn vdd 0 mcml_mux2
xpredrv r2_p r2_n pd_p pd_n half bal vbn vdd 0 cml_predrv
xdriver pd_p pd_n tx_p tx_n half vbn vdd 0 cml_driver
xpad_tp tx_p vdd 0 pad_esd
xpad_tn tx_n vdd 0 pad_esd

* forwarded clock: Q branch and replica cell
xckin_q ck_q_p ck_q_n qck_p qck_n vbn vdd 0 clk_rx_in
xqbranch qck_p qck_n qb_p qb_n half vbn vdd 0 tx_qbranch
xreplica vdd 0 0 vdd qb_p qb_n rp_p rp_n half vbn vdd 0 mcml_mux2
xpredrv_c rp_p rp_n pc_p pc_n half bal vbn vdd 0 cml_predrv
xdriver_c pc_p pc_n txck_p txck_n half vbn vdd 0 cml_driver
xpad_cp txck_p vdd 0 pad_esd
xpad_cn txck_n vdd 0 pad_esd

* interposer, the neighbours quiet, the far ends unterminated
vquiet_p quiet_p 0 {vdd}
vquiet_n quiet_n 0 {vdd-0.3}
ra1p quiet_p a1_p 50
ra1n quiet_n a1_n 50
ra2p quiet_p a2_p 50
ra2n quiet_n a2_n 50
xchannel a1_p a1_n tx_p tx_n a2_p a2_n txck_p txck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel
xpad_f1p f1_p vdd_nb 0 pad_esd
xpad_f1n f1_n vdd_nb 0 pad_esd
xpad_fvp rx_p vdd_nb 0 pad_esd
xpad_fvn rx_n vdd_nb 0 pad_esd
xpad_f2p f2_p vdd_nb 0 pad_esd
xpad_f2n f2_n vdd_nb 0 pad_esd
xpad_fcp rxck_p vdd_nb 0 pad_esd
xpad_fcn rxck_n vdd_nb 0 pad_esd

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* op by source stepping alone, in a tenth of the iterations of gmin stepping here
option klu noopiter gminsteps=0
tran 5p 7.2n 0 25p
let tx = v(tx_p) - v(tx_n)
let txck = v(txck_p) - v(txck_n)
wrdata txclock.txt tx txck
rusage totcputime totiter traniter
.endc
.end
