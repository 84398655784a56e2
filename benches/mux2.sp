rank-2 mcml_mux2 at 2.5 Gb/s
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_mux2.spice
.include $ROOT/cells/cml_predrv.spice

vsup VDD 0 {vdd}
vdut VDD VDD_DUT 0
ven EN 0 {vdd}
vhalf HALF 0 0
vbal BAL 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 100k
xbias IREF EN HALF VBN IB VDD 0 bias

* rest of the die's tails on VBN, without them the bias loop rings
vdie die_tails 0 0.3
xdie die_tails VBN 0 0 sg13_lv_nmos w=4u l=0.5u m=1000

* I clock, 1.25 GHz, rising at 600 ps + k * 800 ps
vckp ckp_src 0 pulse({vdd-0.55} {vdd} 570p 60p 60p 340p 800p)
vckn ckn_src 0 pulse({vdd} {vdd-0.55} 570p 60p 60p 340p 800p)
rckp ckp_src CK_P 50
rckn ckn_src CK_N 50

* The output is one PRBS7 (x^7 + x^6 + 1, seed all ones, so it starts 0000001) at 2.5 Gb/s.
* D1 carries its even bits and D2 its odd bits, each at 1.25 Gb/s with edges at 200 ps + k * 800 ps,
* and output bit j sits in the 400 ps that start at 600 ps + j * 400 ps plus the cell delay.
vd1p d1p_src 0 pwl(
+ 0p {vdd-0.55} 2580p {vdd-0.55} 2620p {vdd} 3380p {vdd} 3420p {vdd-0.55} 4980p {vdd-0.55}
+ 5020p {vdd} 5780p {vdd} 5820p {vdd-0.55} 7380p {vdd-0.55} 7420p {vdd} 8980p {vdd}
+ 9020p {vdd-0.55} 9780p {vdd-0.55} 9820p {vdd} 11380p {vdd} 11420p {vdd-0.55} 12180p {vdd-0.55}
+ 12220p {vdd} 12980p {vdd} 13020p {vdd-0.55} 13780p {vdd-0.55} 13820p {vdd} 15380p {vdd}
+ 15420p {vdd-0.55} 16180p {vdd-0.55} 16220p {vdd} 19380p {vdd} 19420p {vdd-0.55} 20180p {vdd-0.55}
+ 20220p {vdd} 21780p {vdd} 21820p {vdd-0.55} 24180p {vdd-0.55} 24220p {vdd} 25780p {vdd}
+ 25820p {vdd-0.55} 26580p {vdd-0.55} 26620p {vdd} 27380p {vdd} 27420p {vdd-0.55} 28980p {vdd-0.55}
+ 29020p {vdd} 29780p {vdd} 29820p {vdd-0.55} 30580p {vdd-0.55} 30620p {vdd} 32980p {vdd}
+ 33020p {vdd-0.55} 33780p {vdd-0.55} 33820p {vdd} 36180p {vdd} 36220p {vdd-0.55} 37780p {vdd-0.55}
+ 37820p {vdd} 39380p {vdd} 39420p {vdd-0.55} 40980p {vdd-0.55} 41020p {vdd} 41780p {vdd}
+ 41820p {vdd-0.55} 42580p {vdd-0.55} 42620p {vdd} 43380p {vdd} 43420p {vdd-0.55} 44180p {vdd-0.55}
+ 44220p {vdd} 44980p {vdd} 45020p {vdd-0.55} 45780p {vdd-0.55} 45820p {vdd} 51380p {vdd}
+ 51420p {vdd-0.55} 56180p {vdd-0.55} 56220p {vdd} 56980p {vdd} 57020p {vdd-0.55} 60980p {vdd-0.55}
+ 61020p {vdd} 62580p {vdd} 62620p {vdd-0.55})
vd1n d1n_src 0 pwl(
+ 0p {vdd} 2580p {vdd} 2620p {vdd-0.55} 3380p {vdd-0.55} 3420p {vdd} 4980p {vdd}
+ 5020p {vdd-0.55} 5780p {vdd-0.55} 5820p {vdd} 7380p {vdd} 7420p {vdd-0.55} 8980p {vdd-0.55}
+ 9020p {vdd} 9780p {vdd} 9820p {vdd-0.55} 11380p {vdd-0.55} 11420p {vdd} 12180p {vdd}
+ 12220p {vdd-0.55} 12980p {vdd-0.55} 13020p {vdd} 13780p {vdd} 13820p {vdd-0.55} 15380p {vdd-0.55}
+ 15420p {vdd} 16180p {vdd} 16220p {vdd-0.55} 19380p {vdd-0.55} 19420p {vdd} 20180p {vdd}
+ 20220p {vdd-0.55} 21780p {vdd-0.55} 21820p {vdd} 24180p {vdd} 24220p {vdd-0.55} 25780p {vdd-0.55}
+ 25820p {vdd} 26580p {vdd} 26620p {vdd-0.55} 27380p {vdd-0.55} 27420p {vdd} 28980p {vdd}
+ 29020p {vdd-0.55} 29780p {vdd-0.55} 29820p {vdd} 30580p {vdd} 30620p {vdd-0.55} 32980p {vdd-0.55}
+ 33020p {vdd} 33780p {vdd} 33820p {vdd-0.55} 36180p {vdd-0.55} 36220p {vdd} 37780p {vdd}
+ 37820p {vdd-0.55} 39380p {vdd-0.55} 39420p {vdd} 40980p {vdd} 41020p {vdd-0.55} 41780p {vdd-0.55}
+ 41820p {vdd} 42580p {vdd} 42620p {vdd-0.55} 43380p {vdd-0.55} 43420p {vdd} 44180p {vdd}
+ 44220p {vdd-0.55} 44980p {vdd-0.55} 45020p {vdd} 45780p {vdd} 45820p {vdd-0.55} 51380p {vdd-0.55}
+ 51420p {vdd} 56180p {vdd} 56220p {vdd-0.55} 56980p {vdd-0.55} 57020p {vdd} 60980p {vdd}
+ 61020p {vdd-0.55} 62580p {vdd-0.55} 62620p {vdd})
vd2p d2p_src 0 pwl(
+ 0p {vdd-0.55} 4980p {vdd-0.55} 5020p {vdd} 5780p {vdd} 5820p {vdd-0.55} 9780p {vdd-0.55}
+ 9820p {vdd} 11380p {vdd} 11420p {vdd-0.55} 14580p {vdd-0.55} 14620p {vdd} 15380p {vdd}
+ 15420p {vdd-0.55} 16180p {vdd-0.55} 16220p {vdd} 16980p {vdd} 17020p {vdd-0.55} 19380p {vdd-0.55}
+ 19420p {vdd} 22580p {vdd} 22620p {vdd-0.55} 24180p {vdd-0.55} 24220p {vdd} 24980p {vdd}
+ 25020p {vdd-0.55} 27380p {vdd-0.55} 27420p {vdd} 28180p {vdd} 28220p {vdd-0.55} 28980p {vdd-0.55}
+ 29020p {vdd} 30580p {vdd} 30620p {vdd-0.55} 32180p {vdd-0.55} 32220p {vdd} 34580p {vdd}
+ 34620p {vdd-0.55} 35380p {vdd-0.55} 35420p {vdd} 36180p {vdd} 36220p {vdd-0.55} 36980p {vdd-0.55}
+ 37020p {vdd} 37780p {vdd} 37820p {vdd-0.55} 39380p {vdd-0.55} 39420p {vdd} 43380p {vdd}
+ 43420p {vdd-0.55} 44180p {vdd-0.55} 44220p {vdd} 44980p {vdd} 45020p {vdd-0.55} 48180p {vdd-0.55}
+ 48220p {vdd} 50580p {vdd} 50620p {vdd-0.55} 52980p {vdd-0.55} 53020p {vdd} 53780p {vdd}
+ 53820p {vdd-0.55} 55380p {vdd-0.55} 55420p {vdd} 56180p {vdd} 56220p {vdd-0.55} 57780p {vdd-0.55}
+ 57820p {vdd} 59380p {vdd} 59420p {vdd-0.55} 60180p {vdd-0.55} 60220p {vdd} 61780p {vdd}
+ 61820p {vdd-0.55} 62580p {vdd-0.55} 62620p {vdd} 63380p {vdd} 63420p {vdd-0.55})
vd2n d2n_src 0 pwl(
+ 0p {vdd} 4980p {vdd} 5020p {vdd-0.55} 5780p {vdd-0.55} 5820p {vdd} 9780p {vdd}
+ 9820p {vdd-0.55} 11380p {vdd-0.55} 11420p {vdd} 14580p {vdd} 14620p {vdd-0.55} 15380p {vdd-0.55}
+ 15420p {vdd} 16180p {vdd} 16220p {vdd-0.55} 16980p {vdd-0.55} 17020p {vdd} 19380p {vdd}
+ 19420p {vdd-0.55} 22580p {vdd-0.55} 22620p {vdd} 24180p {vdd} 24220p {vdd-0.55} 24980p {vdd-0.55}
+ 25020p {vdd} 27380p {vdd} 27420p {vdd-0.55} 28180p {vdd-0.55} 28220p {vdd} 28980p {vdd}
+ 29020p {vdd-0.55} 30580p {vdd-0.55} 30620p {vdd} 32180p {vdd} 32220p {vdd-0.55} 34580p {vdd-0.55}
+ 34620p {vdd} 35380p {vdd} 35420p {vdd-0.55} 36180p {vdd-0.55} 36220p {vdd} 36980p {vdd}
+ 37020p {vdd-0.55} 37780p {vdd-0.55} 37820p {vdd} 39380p {vdd} 39420p {vdd-0.55} 43380p {vdd-0.55}
+ 43420p {vdd} 44180p {vdd} 44220p {vdd-0.55} 44980p {vdd-0.55} 45020p {vdd} 48180p {vdd}
+ 48220p {vdd-0.55} 50580p {vdd-0.55} 50620p {vdd} 52980p {vdd} 53020p {vdd-0.55} 53780p {vdd-0.55}
+ 53820p {vdd} 55380p {vdd} 55420p {vdd-0.55} 56180p {vdd-0.55} 56220p {vdd} 57780p {vdd}
+ 57820p {vdd-0.55} 59380p {vdd-0.55} 59420p {vdd} 60180p {vdd} 60220p {vdd-0.55} 61780p {vdd-0.55}
+ 61820p {vdd} 62580p {vdd} 62620p {vdd-0.55} 63380p {vdd-0.55} 63420p {vdd})
rd1p d1p_src D1_P 50
rd1n d1n_src D1_N 50
rd2p d2p_src D2_P 50
rd2n d2n_src D2_N 50

xdut D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N HALF VBN VDD_DUT 0 mcml_mux2

* predriver load
cwyp Y_P 0 10f $ wire estimate
cwyn Y_N 0 10f $ wire estimate
xpre Y_P Y_N P_P P_N HALF BAL VBN VDD 0 cml_predrv
cdrvp P_P 0 40f $ driver input pair, estimate
cdrvn P_N 0 40f $ driver input pair, estimate

.control
save i(vdut) v(Y_P) v(Y_N) v(CK_P) v(CK_N) v(D1_P) v(D1_N) v(D2_P) v(D2_N) v(VBN) v(xdut.ckp) v(xdut.ckn) v(xdut.q1_p) v(xdut.q1_n) v(xdut.q2_p) v(xdut.q2_n) v(xdut.st)
tran 10p 65n
let ydiff = v(Y_P) - v(Y_N)
meas tran y_high max v(Y_P) from=5n to=65n
meas tran y_low min v(Y_P) from=5n to=65n
meas tran swing_diff_pp pp ydiff from=5n to=65n
meas tran vbn_v avg v(VBN) from=5n to=65n
meas tran idut avg i(vdut) from=5n to=65n
let mux2_ma = 1000*idut
let ckin = v(xdut.ckp) - v(xdut.ckn)
let lowest = 10
let k = 40
while k <= 55
  meas tran tcross when ckin=0 cross=$&k
  meas tran vtop find v(xdut.st) at=$&tcross
  if vtop < lowest
    let lowest = vtop
  end
  let k = k + 1
end
echo "bits_sent = 160"
echo "bit0_ps = 600"
echo "ui_ps = 400"
echo "output_swing_vppd = $&swing_diff_pp"
echo "sel_tail_top_v = $&lowest"
echo "mux2_ma = $&mux2_ma"
set wr_singlescale
set wr_vecnames
wrdata mux2_out.txt ydiff
wrdata mux2_nodes.txt v(xdut.ckp) v(xdut.ckn) v(xdut.q1_p) v(xdut.q1_n) v(xdut.q2_p) v(xdut.q2_n) v(xdut.st) v(CK_P) v(CK_N)
.endc
.end
