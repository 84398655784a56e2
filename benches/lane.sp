* spalatch lane: one data lane and both dies' clock paths through the interposer
.include header.spice
.include cells.spice
.include stdcells.spice
.include $ROOT/benches/lane_loads.spice
.include $ROOT/channel/channel.spice
* Full-rate HALF and Q delay. A half-rate stimulus.spice sets both again, and the last .param of a
* name is the one that counts, so these must stay ahead of its .include.
.param half_mode=0 t_q=200p
.include stimulus.spice

* supplies, one per counted domain
vtx vdd_tx 0 {vdd}
vtxc vdd_txc 0 {vdd}
vrx vdd_rx 0 {vdd}
vrxc vdd_rxc 0 {vdd}
vnb vdd_nb 0 {vdd}

* host controls through their drivers' resistance
* The run starts from the operating point with both dividers and the word flip-flops held in reset
* and the clocks parked, so the bias has settled before the first edge.
ven en_src 0 {enable*vdd}
ren en_src en 1k
vhalf half 0 {half_mode*vdd}
vbal bal 0 0
vrst rst_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0)
rrst rst_src rst 1k
vrstb rstb_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrstb rstb_src rstb 1k

* The operating-point ramp scales independent sources only, so every behavioural source is
* multiplied by this one. Otherwise they drive the pads' diodes while the supplies are still low.
vramp ramp 0 1

* reference currents, one a die
iref_n iref_near 0 {50u*iref_scale}
rref_n iref_near 0 1meg
cref_n iref_near 0 1p
iref_f iref_far 0 {50u*iref_scale}
rref_f iref_far 0 1meg
cref_f iref_far 0 1p

* I and Q at 1.25 GHz (625 MHz at half rate), Q half a UI late, 50 ohm a leg, 40 ps edges (10 to 90 %)
* Each leg starts at the common mode, so clk_rx_in's input coupling needs no settling. The edges are
* smooth functions of time rather than pulses, because every corner of a pulse or PWL source is a
* breakpoint that restarts the solver's step control.
bip ip_src 0 v = v(ramp)*({vcm_ck} + {vsw_ck}*(time > {t_ck} ? 1 : 0)*tanh({k_ck}*sin({w_ck}*(time - {t_ck})))/tanh({k_ck}))
bin in_src 0 v = v(ramp)*({vcm_ck} - {vsw_ck}*(time > {t_ck} ? 1 : 0)*tanh({k_ck}*sin({w_ck}*(time - {t_ck})))/tanh({k_ck}))
bqp qp_src 0 v = v(ramp)*({vcm_ck} + {vsw_ck}*(time > {t_ck+t_q} ? 1 : 0)*tanh({k_ck}*sin({w_ck}*(time - {t_ck+t_q})))/tanh({k_ck}))
bqn qn_src 0 v = v(ramp)*({vcm_ck} - {vsw_ck}*(time > {t_ck+t_q} ? 1 : 0)*tanh({k_ck}*sin({w_ck}*(time - {t_ck+t_q})))/tanh({k_ck}))
rip ip_src ck_i_p 50
rin in_src ck_i_n 50
rqp qp_src ck_q_p 50
rqn qn_src ck_q_n 50

* near die bias
xbias_n iref_near en half vbn_n ib_n vdd_txc 0 bias
rib_n vdd_txc ib_n 10k

* near die I path
xckin_i ck_i_p ck_i_n ick_p ick_n vbn_n vdd_txc 0 clk_rx_in
xitree ick_p ick_n
+ il0_p il0_n il1_p il1_n il2_p il2_n il3_p il3_n il4_p il4_n il5_p il5_n il6_p il6_n il7_p il7_n
+ idiv_p idiv_n half vbn_n vdd_txc 0 tx_itree
xdiv_n idiv_p idiv_n c625_p c625_n c625q_p c625q_n rst half vbn_n vdd_txc 0 mcml_div2
xc625 c625_p c625_n
+ k0a_p k0a_n k0b_p k0b_n k1a_p k1a_n k1b_p k1b_n k2a_p k2a_n k2b_p k2b_n k3a_p k3a_n k3b_p k3b_n
+ k4a_p k4a_n k4b_p k4b_n k5a_p k5a_n k5b_p k5b_n k6a_p k6a_n k6b_p k6b_n k7a_p k7a_n k7b_p k7b_n
+ kw_p kw_n half vbn_n vdd_txc 0 tx_ck625tree

* the word clock toggles on the rising CK625 edge, as in the ser8to4 bench
xconvw kw_p kw_n ck625w ck625wb en vdd_txc 0 cml2cmos
xword_n ck312 ck312b ck625w ck312b rstb vdd_txc 0 sg13g2_dfrbp_1

* seven other lanes on the near trees
xli1 il1_p il1_n vbn_n vdd_nb 0 ckload
xli2 il2_p il2_n vbn_n vdd_nb 0 ckload
xli3 il3_p il3_n vbn_n vdd_nb 0 ckload
xli4 il4_p il4_n vbn_n vdd_nb 0 ckload
xli5 il5_p il5_n vbn_n vdd_nb 0 ckload
xli6 il6_p il6_n vbn_n vdd_nb 0 ckload
xli7 il7_p il7_n vbn_n vdd_nb 0 ckload
xlk1 k1a_p k1a_n k1b_p k1b_n vbn_n vdd_nb 0 ckload2
xlk2 k2a_p k2a_n k2b_p k2b_n vbn_n vdd_nb 0 ckload2
xlk3 k3a_p k3a_n k3b_p k3b_n vbn_n vdd_nb 0 ckload2
xlk4 k4a_p k4a_n k4b_p k4b_n vbn_n vdd_nb 0 ckload2
xlk5 k5a_p k5a_n k5b_p k5b_n vbn_n vdd_nb 0 ckload2
xlk6 k6a_p k6a_n k6b_p k6b_n vbn_n vdd_nb 0 ckload2
xlk7 k7a_p k7a_n k7b_p k7b_n vbn_n vdd_nb 0 ckload2

* word launch on the near die's own 312.5 MHz
xlaunch0 d0 d0b ck312 w0 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch1 d1 d1b ck312 w1 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch2 d2 d2b ck312 w2 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch3 d3 d3b ck312 w3 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch4 d4 d4b ck312 w4 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch5 d5 d5b ck312 w5 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch6 d6 d6b ck312 w6 rstb vdd_nb 0 sg13g2_dfrbp_1
xlaunch7 d7 d7b ck312 w7 rstb vdd_nb 0 sg13g2_dfrbp_1

* near die data lane, its tails on the lane's own VBN branch
xgate_n vbn_n en vbn_ln vdd_tx 0 lane_gate
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck312b o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n vdd_tx 0 ser8to4
xrank1a o0_p o0_n o2_p o2_n k0a_p k0a_n r1a_p r1a_n half vbn_ln vdd_tx 0 mcml_mux2
xrank1b o1_p o1_n o3_p o3_n k0b_p k0b_n r1b_p r1b_n half vbn_ln vdd_tx 0 mcml_mux2
xrank2 r1a_p r1a_n r1b_p r1b_n il0_p il0_n r2_p r2_n half vbn_ln vdd_tx 0 mcml_mux2
xpredrv r2_p r2_n pd_p pd_n half bal vbn_ln vdd_tx 0 cml_predrv
cwr1ap r1a_p 0 10f $ wire estimate, rank 1 to rank 2
cwr1an r1a_n 0 10f $ wire estimate, rank 1 to rank 2
cwr1bp r1b_p 0 10f $ wire estimate, rank 1 to rank 2
cwr1bn r1b_n 0 10f $ wire estimate, rank 1 to rank 2
cwr2p r2_p 0 10f $ wire estimate, rank 2 to the predriver
cwr2n r2_n 0 10f $ wire estimate, rank 2 to the predriver
xdriver pd_p pd_n tx_p tx_n half vbn_ln vdd_tx 0 cml_driver
xpad_tp tx_p vdd_tx 0 pad_esd
xpad_tn tx_n vdd_tx 0 pad_esd

* forwarded clock: Q branch and replica cell
xckin_q ck_q_p ck_q_n qck_p qck_n vbn_n vdd_txc 0 clk_rx_in
xqbranch qck_p qck_n qb_p qb_n half vbn_n vdd_txc 0 tx_qbranch
xreplica vdd_txc 0 0 vdd_txc qb_p qb_n rp_p rp_n half vbn_n vdd_txc 0 mcml_mux2
cwrpp rp_p 0 10f $ wire estimate, replica to the predriver
cwrpn rp_n 0 10f $ wire estimate, replica to the predriver
* the clock lane is never balanced
xpredrv_c rp_p rp_n pc_p pc_n half 0 vbn_n vdd_txc 0 cml_predrv
xdriver_c pc_p pc_n txck_p txck_n half vbn_n vdd_txc 0 cml_driver
xpad_cp txck_p vdd_txc 0 pad_esd
xpad_cn txck_n vdd_txc 0 pad_esd

* neighbour lanes: CML-like sources, 50 ohm legs, 40 ps edges
ra1p agg1_p_src a1_p 50
ra1n agg1_n_src a1_n 50
ra2p agg2_p_src a2_p 50
ra2n agg2_n_src a2_n 50

* interposer
xchannel a1_p a1_n tx_p tx_n a2_p a2_n txck_p txck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel
xpad_f1p f1_p vdd_nb 0 pad_esd
xpad_f1n f1_n vdd_nb 0 pad_esd
xpad_f2p f2_p vdd_nb 0 pad_esd
xpad_f2n f2_n vdd_nb 0 pad_esd

* far die bias
xbias_f iref_far en half vbn_f ib_f vdd_rxc 0 bias

* far die clock path
xpad_rcp rxck_p vdd_rxc 0 pad_esd
xpad_rcn rxck_n vdd_rxc 0 pad_esd
xfclk rxck_p rxck_n fa_p fa_n half vbn_f vdd_rxc 0 fclk_amp
xdeskew fa_p fa_n ds0 ds1 ds2 ds3 ib_f dk_p dk_n en vdd_rxc 0 deskew
xrtree dk_p dk_n
+ rl0_p rl0_n rl1_p rl1_n rl2_p rl2_n rl3_p rl3_n rl4_p rl4_n rl5_p rl5_n rl6_p rl6_n rl7_p rl7_n
+ rdiv_p rdiv_n half vbn_f vdd_rxc 0 rx_ck1250tree
xdiv_f rdiv_p rdiv_n fqa_p fqa_n fqb_p fqb_n rst half vbn_f vdd_rxc 0 mcml_div2
xr625 fqa_p fqa_n fqb_p fqb_n
+ ea0_p ea0_n ea1_p ea1_n ea2_p ea2_n ea3_p ea3_n ea4_p ea4_n ea5_p ea5_n ea6_p ea6_n ea7_p ea7_n
+ eb0_p eb0_n eb1_p eb1_n eb2_p eb2_n eb3_p eb3_n eb4_p eb4_n eb5_p eb5_n eb6_p eb6_n eb7_p eb7_n
+ ew_p ew_n en vdd_rxc 0 rx_ck625tree
xword_f fck312 fck312b ew_n fck312b rstb vdd_rxc 0 sg13g2_dfrbp_1

* seven other lanes on the far trees
xlr1 rl1_p rl1_n vbn_f vdd_nb 0 ckload
xlr2 rl2_p rl2_n vbn_f vdd_nb 0 ckload
xlr3 rl3_p rl3_n vbn_f vdd_nb 0 ckload
xlr4 rl4_p rl4_n vbn_f vdd_nb 0 ckload
xlr5 rl5_p rl5_n vbn_f vdd_nb 0 ckload
xlr6 rl6_p rl6_n vbn_f vdd_nb 0 ckload
xlr7 rl7_p rl7_n vbn_f vdd_nb 0 ckload
xle1 ea1_p ea1_n eb1_p eb1_n vbn_f vdd_nb 0 ckload2 units=8
xle2 ea2_p ea2_n eb2_p eb2_n vbn_f vdd_nb 0 ckload2 units=8
xle3 ea3_p ea3_n eb3_p eb3_n vbn_f vdd_nb 0 ckload2 units=8
xle4 ea4_p ea4_n eb4_p eb4_n vbn_f vdd_nb 0 ckload2 units=8
xle5 ea5_p ea5_n eb5_p eb5_n vbn_f vdd_nb 0 ckload2 units=8
xle6 ea6_p ea6_n eb6_p eb6_n vbn_f vdd_nb 0 ckload2 units=8
xle7 ea7_p ea7_n eb7_p eb7_n vbn_f vdd_nb 0 ckload2 units=8

* far die data lane, its tails on the lane's own VBN branch
xgate_f vbn_f en vbn_lf vdd_rx 0 lane_gate
xpad_rp rx_p vdd_rx 0 pad_esd
xpad_rn rx_n vdd_rx 0 pad_esd
xrxamp rx_p rx_n os0 os1 os2 os3 os4 os5 ra_p ra_n half vbn_lf vdd_rx 0 rx_amp
xfarrep ra_p ra_n ib_f rd_p rd_n en half vbn_lf vdd_rx 0 rx_replica
xdemux1 rd_p rd_n rl0_p rl0_n qe_p qe_n qo_p qo_n half vbn_lf vdd_rx 0 demux12
xdemux1_hold qe_p qe_n qo_p qo_n 0 demux12_hold
* The second-stage cells take 1.25 Gb/s on a 625 MHz clock, so they run at half size.
xdemux2a qe_p qe_n ea0_p ea0_n qee_p qee_n qeo_p qeo_n half vbn_lf vdd_rx 0 demux12 units=4 ckunits=8
xdemux2a_hold qee_p qee_n qeo_p qeo_n 0 demux12_hold side=4.08u
xdemux2b qo_p qo_n eb0_p eb0_n qoe_p qoe_n qoo_p qoo_n half vbn_lf vdd_rx 0 demux12 units=4 ckunits=8
xdemux2b_hold qoe_p qoe_n qoo_p qoo_n 0 demux12_hold side=4.08u
xconv0 qee_p qee_n s0 s0b en vdd_rx 0 cml2cmos
xconv1 qeo_p qeo_n s1 s1b en vdd_rx 0 cml2cmos
xconv2 qoe_p qoe_n s2 s2b en vdd_rx 0 cml2cmos
xconv3 qoo_p qoo_n s3 s3b en vdd_rx 0 cml2cmos
xretime s0 s1 s2 s3 ea0_p ea0_n r0 r1 r2 r3 vdd_rx 0 rx_retime
* des4to8 inputs in serial order, so that far register bit k is serial bit k
xdes r0 r2 r1 r3 fck312 fck312b q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx 0 des4to8

* far word register: eight flip-flop clock pins on fck312, a kit inverter each
xfck0 fw0 fck312 vdd_nb 0 sg13g2_inv_1
xfck1 fw1 fck312 vdd_nb 0 sg13g2_inv_1
xfck2 fw2 fck312 vdd_nb 0 sg13g2_inv_1
xfck3 fw3 fck312 vdd_nb 0 sg13g2_inv_1
xfck4 fw4 fck312 vdd_nb 0 sg13g2_inv_1
xfck5 fw5 fck312 vdd_nb 0 sg13g2_inv_1
xfck6 fw6 fck312 vdd_nb 0 sg13g2_inv_1
xfck7 fw7 fck312 vdd_nb 0 sg13g2_inv_1

* far word register data pins as the des4to8 load
xload0 c0 q0 vdd_nb 0 sg13g2_inv_1
xload1 c1 q1 vdd_nb 0 sg13g2_inv_1
xload2 c2 q2 vdd_nb 0 sg13g2_inv_1
xload3 c3 q3 vdd_nb 0 sg13g2_inv_1
xload4 c4 q4 vdd_nb 0 sg13g2_inv_1
xload5 c5 q5 vdd_nb 0 sg13g2_inv_1
xload6 c6 q6 vdd_nb 0 sg13g2_inv_1
xload7 c7 q7 vdd_nb 0 sg13g2_inv_1

* The transient operating point stalled at fast_hot with the last bias and divider cells (timestep too
* small at the pads' ESD diodes). A gigaohm from every node to ground lets it through.
.options klu rshunt=1e9
* Twice the default truncation tolerance takes about a fifth fewer iterations, and a relative tolerance
* of 2e-3 another fifth; together they move the lane's margins by 2.6 ps at most (lane-deck-cpu.md).
.options trtol=14 reltol=2e-3

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* The operating point comes from a transient of its own with the sources ramped up over 200 ns, because
* Newton, gmin and source stepping all fail on this deck. ngspice's ramp is a raised cosine that keeps
* cycling past the ramp time, so the ramp must last exactly as long as the run.
optran 1 0 0 2.5e-10 2e-7 2e-7
run
rusage all
let tx = v(tx_p) - v(tx_n)
let rx = v(rx_p) - v(rx_n)
let txck = v(txck_p) - v(txck_n)
let itx = -i(vtx)
let itxc = -i(vtxc)
let irx = -i(vrx)
let irxc = -i(vrxc)
let ra = v(rd_p) - v(rd_n)
let rck = v(xdemux1.ckp) - v(xdemux1.ckn)
wrdata lane_analog.txt tx rx txck itx itxc irx irxc ra rck
wrdata lane_words.txt v(fck312) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ck312) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* retiming boundaries at the same nodes as the block benches, measured in lane/margins.py
let r1a = v(r1a_p) - v(r1a_n)
let r1b = v(r1b_p) - v(r1b_n)
let ck_rank2 = v(xrank2.ckp) - v(xrank2.ckn)
let o0 = v(o0_p) - v(o0_n)
let o1 = v(o1_p) - v(o1_n)
let o2 = v(o2_p) - v(o2_n)
let o3 = v(o3_p) - v(o3_n)
let ck_rank1 = v(xrank1a.ckp) - v(xrank1a.ckn)
let ck_near = v(ck312)
let qe = v(qe_p) - v(qe_n)
let qo = v(qo_p) - v(qo_n)
let ck_demux2a = v(xdemux2a.ckp) - v(xdemux2a.ckn)
let ck_demux2b = v(xdemux2b.ckp) - v(xdemux2b.ckn)
let ck_retime = v(xretime.clk)
let ck_des = v(xdes.phase_high)
let ck_des_low = v(xdes.phase_low)
let ck_far = v(fck312)
foreach pin s0 s1 s2 s3 q0 q1 q2 q3 q4 q5 q6 q7
  let pin_$pin = v($pin)
end
let pin_a0 = v(r0)
let pin_a1 = v(r2)
let pin_a2 = v(r1)
let pin_a3 = v(r3)
wrdata lane_margins.txt r1a r1b ck_rank2 o0 o1 o2 o3 ck_rank1 ck_near qe qo ck_demux2a ck_demux2b ck_retime ck_des ck_des_low ck_far pin_s0 pin_s1 pin_s2 pin_s3 pin_a0 pin_a1 pin_a2 pin_a3 pin_q0 pin_q1 pin_q2 pin_q3 pin_q4 pin_q5 pin_q6 pin_q7
.endc
.end
