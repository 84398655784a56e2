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
.include $ROOT/benches/mux2_bits.spice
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
