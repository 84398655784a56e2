latch tail current at the clock crossing
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice

vsup VDD 0 {vdd}
vbufs VDD VDD_BUF 0
vlats VDD VDD_LAT 0
ven EN 0 {vdd}
vhalf HALF 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 100k
xbias IREF EN HALF VBN IB VDD 0 bias

* rest of the die's tails on VBN, without them the bias loop rings
vdie die_tails 0 0.3
xdie die_tails VBN 0 0 sg13_lv_nmos w=4u l=0.5u m=1000

* cml clock, 1.25 GHz, 50 ohm legs
vckp ckp_src 0 pulse({vdd} {vdd-0.55} 0 40p 40p 360p 800p)
vckn ckn_src 0 pulse({vdd-0.55} {vdd} 0 40p 40p 360p 800p)
rckp ckp_src A_P 50
rckn ckn_src A_N 50

* toggling cml data, edges in the middle of the transparent phase
vdp dp_src 0 pulse({vdd-0.55} {vdd} 580p 40p 40p 760p 1600p)
vdn dn_src 0 pulse({vdd} {vdd-0.55} 580p 40p 40p 760p 1600p)
rdp dp_src D_P 50
rdn dn_src D_N 50

xbuf A_P A_N CK_P CK_N HALF VBN VDD_BUF 0 mcml_ckbuf
xlat D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD_LAT 0 mcml_latch
xload Q_P Q_N CK_N CK_P S_P S_N HALF VBN VDD 0 mcml_latch
xload2 S_P S_N CK_P CK_N T_P T_N HALF VBN VDD 0 mcml_latch
cwp Q_P 0 5f $ wire estimate
cwn Q_N 0 5f $ wire estimate

* The buffer carries a whole mux2 clock load. The selector's two 40 um clock gates
* stand in as capacitors, and the wire is the cell's own clock spine.
cselp CK_P 0 45f $ selector clock gate and wire, estimate
cseln CK_N 0 45f $ selector clock gate and wire, estimate

.control
save i(vbufs) i(vlats) v(CK_P) v(CK_N) v(Q_P) v(Q_N) v(D_P) v(D_N) v(xlat.tt) v(S_P) v(S_N) @n.xlat.xt.nsg13_lv_nmos[ids]
tran 1p 12n
let itail = @n.xlat.xt.nsg13_lv_nmos[ids]
let ck = v(CK_P) - v(CK_N)
let worst = 10
let lowest = 10
let k = 20
while k <= 27
  meas tran tcross when ck=0 cross=$&k
  let tbefore = tcross - 200p
  meas tran icross find itail at=$&tcross
  meas tran isettled find itail at=$&tbefore
  meas tran vtop find v(xlat.tt) at=$&tcross
  let share = icross / isettled
  if share < worst
    let worst = share
  end
  if vtop < lowest
    let lowest = vtop
  end
  let k = k + 1
end
meas tran ck_high max v(CK_P) from=8n to=12n
meas tran ck_low min v(CK_P) from=8n to=12n
meas tran q_swing pp v(Q_P) from=8n to=12n
meas tran itail_avg avg itail from=8n to=12n
meas tran ibuf avg i(vbufs) from=8n to=12n
meas tran ilat avg i(vlats) from=8n to=12n
let ckbuf_ma = 1000*ibuf
let latch_ma = 1000*ilat
let ddata = v(D_P) - v(D_N)
let lowest_data = 10
let k = 10
while k <= 13
  meas tran tdata when ddata=0 cross=$&k
  meas tran vtopd find v(xlat.tt) at=$&tdata
  if vtopd < lowest_data
    let lowest_data = vtopd
  end
  let k = k + 1
end
let ck_cm = (ck_high + ck_low) / 2
let ck_amp = (ck_high - ck_low) / 2
echo "clock_cm_v = $&ck_cm"
echo "clock_amplitude_v = $&ck_amp"
echo "tail_share = $&worst"
echo "tail_top_v = $&lowest"
echo "tail_top_data_v = $&lowest_data"
echo "ckbuf_ma = $&ckbuf_ma"
echo "latch_ma = $&latch_ma"
wrdata latch_tail.txt v(CK_P) v(CK_N) v(Q_P) v(Q_N) v(xlat.tt) itail v(S_P) v(S_N)
.endc
.end
