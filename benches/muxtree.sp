near-die 4:1 mux tree, rank-1 to rank-2 setup and hold at rank 2's latches
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clk_rx_in.spice
.include $ROOT/cells/tx_itree.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/tx_ck625tree.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_mux2.spice
.include $ROOT/cells/cml_predrv.spice
.include $ROOT/benches/lane_loads.spice

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0
vbal BAL 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 100k
xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* rest of the die's tails on VBN, without them the bias loop rings
vdie die_tails 0 0.3
xdie die_tails VBN 0 0 sg13_lv_nmos w=4u l=0.5u m=1000

* I at 1.25 GHz, 600 mVppd, 50 ohm legs, rising at k * 800 ps
vip ip_src 0 pulse({vdd-0.45} {vdd-0.15} 0 50p 50p 350p 800p)
vin in_src 0 pulse({vdd-0.15} {vdd-0.45} 0 50p 50p 350p 800p)
rip ip_src I_P 50
rin in_src I_N 50

* RST falls at 2.35 ns, while the divider's clock is low
vrst rst_src 0 pwl(0 {vdd} 2.35n {vdd} 2.4n 0)
rrst rst_src RST 1k

* clock path
* CK625 comes from the divider latch that toggles on rank 2's capture edge. The CML path from there to
* the rank-1 outputs takes about 400 ps at typ, so rank 1 changes near the middle of the I period.
xckin I_P I_N ick_p ick_n VBN VDD 0 clk_rx_in
xitree ick_p ick_n
+ il0_p il0_n il1_p il1_n il2_p il2_n il3_p il3_n il4_p il4_n il5_p il5_n il6_p il6_n il7_p il7_n
+ idiv_p idiv_n HALF VBN VDD 0 tx_itree
xdiv idiv_p idiv_n c625_p c625_n c625b_p c625b_n RST HALF VBN VDD 0 mcml_div2
cwqb c625b_p 0 10f $ wire estimate, unused divider output
cwqbn c625b_n 0 10f $ wire estimate, unused divider output
xc625 c625_p c625_n
+ k0a_p k0a_n k0b_p k0b_n k1a_p k1a_n k1b_p k1b_n k2a_p k2a_n k2b_p k2b_n k3a_p k3a_n k3b_p k3b_n
+ k4a_p k4a_n k4b_p k4b_n k5a_p k5a_n k5b_p k5b_n k6a_p k6a_n k6b_p k6b_n k7a_p k7a_n k7b_p k7b_n
+ kw_p kw_n HALF VBN VDDT 0 tx_ck625tree
vtree VDDT 0 {vdd}

* word-clock converter as the tree's tap load
xconv kw_p kw_n ck625c ck625cb EN VDD 0 cml2cmos
cword ck625c 0 5f $ word-clock flip-flop clock pin, estimate

* seven other lanes on both trees
xli1 il1_p il1_n VBN VDD 0 ckload
xli2 il2_p il2_n VBN VDD 0 ckload
xli3 il3_p il3_n VBN VDD 0 ckload
xli4 il4_p il4_n VBN VDD 0 ckload
xli5 il5_p il5_n VBN VDD 0 ckload
xli6 il6_p il6_n VBN VDD 0 ckload
xli7 il7_p il7_n VBN VDD 0 ckload
xlk1 k1a_p k1a_n k1b_p k1b_n VBN VDD 0 ckload2
xlk2 k2a_p k2a_n k2b_p k2b_n VBN VDD 0 ckload2
xlk3 k3a_p k3a_n k3b_p k3b_n VBN VDD 0 ckload2
xlk4 k4a_p k4a_n k4b_p k4b_n VBN VDD 0 ckload2
xlk5 k5a_p k5a_n k5b_p k5b_n VBN VDD 0 ckload2
xlk6 k6a_p k6a_n k6b_p k6b_n VBN VDD 0 ckload2
xlk7 k7a_p k7a_n k7b_p k7b_n VBN VDD 0 ckload2

* Rank-1 data: four PRBS7 phases at 625 Mb/s, rail-to-rail through 500 ohm (a static CMOS output),
* with edges at 3.7 ns + k * 1.6 ns, half a CK625 period from its rising edge.
.include $ROOT/benches/muxtree_bits.spice
ro0p o0p_src o0_p 500
ro0n o0n_src o0_n 500
ro1p o1p_src o1_p 500
ro1n o1n_src o1_n 500
ro2p o2p_src o2_p 500
ro2n o2n_src o2_n 500
ro3p o3p_src o3_p 500
ro3n o3n_src o3_n 500

* the tree
xrank1a o0_p o0_n o2_p o2_n k0a_p k0a_n r1a_p r1a_n HALF VBN VDD 0 mcml_mux2
xrank1b o1_p o1_n o3_p o3_n k0b_p k0b_n r1b_p r1b_n HALF VBN VDD 0 mcml_mux2
cwr1ap r1a_p 0 10f $ wire estimate, rank 1 to rank 2
cwr1an r1a_n 0 10f $ wire estimate, rank 1 to rank 2
cwr1bp r1b_p 0 10f $ wire estimate, rank 1 to rank 2
cwr1bn r1b_n 0 10f $ wire estimate, rank 1 to rank 2
xrank2 r1a_p r1a_n r1b_p r1b_n il0_p il0_n r2_p r2_n HALF VBN VDD 0 mcml_mux2
cwr2p r2_p 0 10f $ wire estimate
cwr2n r2_n 0 10f $ wire estimate
xpre r2_p r2_n p_p p_n HALF BAL VBN VDD 0 cml_predrv
cdrvp p_p 0 40f $ driver input pair, estimate
cdrvn p_n 0 40f $ driver input pair, estimate

.control
save v(il0_p) v(il0_n) v(r1a_p) v(r1a_n) v(r1b_p) v(r1b_n) v(r2_p) v(r2_n) v(k0a_p) v(k0a_n) v(c625_p) v(c625_n) v(xrank2.ckp) v(xrank2.ckn) i(vtree)
tran 10p 36n
let ckpin = v(il0_p) - v(il0_n)
let ckint = v(xrank2.ckp) - v(xrank2.ckn)
let da = v(r1a_p) - v(r1a_n)
let db = v(r1b_p) - v(r1b_n)
let setup_worst = 1
let hold_worst = 1
let setup_pin_worst = 1
let hold_pin_worst = 1
let delay_min = 1
let delay_max = 0
let crossings = 0

* Each rank-1 output crossing after 8 ns is placed between the rank-2 clock edges around it, at the
* clock pins (ckpin) and at the latches behind rank 2's own clock buffer (ckint), where the masters close.
* The loops stop at 29 ns, so a PRBS7 run of seven bits still leaves a crossing to find.
let n = 1
while n <= 2
  let k = 1
  while k <= 60
    let td = -1
    if n = 1
      meas tran td when da=0 cross=$&k
    else
      meas tran td when db=0 cross=$&k
    end
    if td > 29n
      break
    end
    if td > 8n
      let crossings = crossings + 1
      let tstart = td - 800p
      let tstop = td + 800p
      meas tran tbefore when ckpin=0 rise=last from=$&tstart to=$&td
      meas tran tafter when ckpin=0 rise=1 from=$&td to=$&tstop
      meas tran tbefore_int when ckint=0 rise=last from=$&tstart to=$&td
      meas tran tafter_int when ckint=0 rise=1 from=$&td to=$&tstop
      let hold_pin_worst = min(hold_pin_worst, td - tbefore)
      let setup_pin_worst = min(setup_pin_worst, tafter - td)
      let hold_worst = min(hold_worst, td - tbefore_int)
      let setup_worst = min(setup_worst, tafter_int - td)
      let delay_min = min(delay_min, td - tbefore)
      let delay_max = max(delay_max, td - tbefore)
    end
    let k = k + 1
  end
  let n = n + 1
end
meas tran ckbuf_delay trig ckpin val=0 rise=1 from=20n targ ckint val=0 rise=1 from=20n
meas tran tree_current avg i(vtree) from=8n to=29n
let setup_ps = setup_worst * 1e12
let hold_ps = hold_worst * 1e12
let setup_pin_ps = setup_pin_worst * 1e12
let hold_pin_ps = hold_pin_worst * 1e12
let rank1_delay_min_ps = delay_min * 1e12
let rank1_delay_max_ps = delay_max * 1e12
let ckbuf_delay_ps = ckbuf_delay * 1e12
let tree_ma = -tree_current * 1e3
echo "crossings_checked = $&crossings"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "setup_pin_ps = $&setup_pin_ps"
echo "hold_pin_ps = $&hold_pin_ps"
echo "rank1_delay_min_ps = $&rank1_delay_min_ps"
echo "rank1_delay_max_ps = $&rank1_delay_max_ps"
echo "rank2_ckbuf_delay_ps = $&ckbuf_delay_ps"
echo "ck625tree_ma = $&tree_ma"
wrdata muxtree_nodes.txt ckpin da db v(r2_p)-v(r2_n) v(k0a_p)-v(k0a_n) v(c625_p)-v(c625_n) ckint
.endc
.end
