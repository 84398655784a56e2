far clock centring: deskew code search against the replica data path, full and half speed
.include $ROOT/cells/bias.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/fclk_amp.spice
.include $ROOT/cells/deskew.spice
.include $ROOT/cells/rx_ck1250tree.spice
.include $ROOT/cells/rx_amp.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/rx_replica.spice
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/benches/lane_loads.spice
.include $ROOT/channel/channel.spice

* 1 Gohm from every node to ground, so that the operating point converges with the new bias
.option rshunt=1e9
.option klu

* a start for the deskew's reference line: with the first demux12's output delay caps the
* transient's operating point failed at typ without it, and 0.5 V failed as well
.nodeset v(ib)=0.55

.param ui=400p half=0
* Crossings are read from lat after each code step, past the clock path's latency (up to 0.84 ns at
* full rate and 1.35 ns at half rate at slow), so none of them left the deskew on the old code.
.param sw={0.3/(1+half)} lat={1000p+500p*half} seg={4*ui+lat} t0=2n

vsup vdd_rx 0 {vdd}
vrep vdd_rep 0 {vdd}
ven en 0 {vdd}
vhalf half 0 {half*vdd}
iref iref 0 {50u*iref_scale}
rref iref 0 1meg

* near die: data and forwarded clock from driver-like sources with 50 ohm legs, the clock edges
* in the data eye centre; the swing halves in half-speed mode, as the driver's does
.include $ROOT/benches/farclk_bits.spice
vclock_p clock_p_src 0 pulse({vdd-sw} {vdd} {ui/2-2e-11} 40p 40p {ui-40p} {2*ui})
vclock_n clock_n_src 0 pulse({vdd} {vdd-sw} {ui/2-2e-11} 40p 40p {ui-40p} {2*ui})
rvp data_p_src vn_p 50
rvn data_n_src vn_n 50
rcp clock_p_src ck_p 50
rcn clock_n_src ck_n 50
vquiet_n quiet_n 0 {vdd-sw}
ra1p vdd_rx a1_p 50
ra1n quiet_n a1_n 50
ra2p vdd_rx a2_p 50
ra2n quiet_n a2_n 50

xchannel a1_p a1_n vn_p vn_n a2_p a2_n ck_p ck_n
+ f1_p f1_n rx_p rx_n f2_p f2_n rxck_p rxck_n 0 channel
xpad_f1p f1_p vdd_rx 0 pad_esd
xpad_f1n f1_n vdd_rx 0 pad_esd
xpad_f2p f2_p vdd_rx 0 pad_esd
xpad_f2n f2_n vdd_rx 0 pad_esd

* deskew code, one step every seg from code 0
vds0 ds0 0 pwl(
+ 0 0 {t0+1*seg-2e-11} 0 {t0+1*seg+2e-11} {vdd} {t0+2*seg-2e-11} {vdd} {t0+2*seg+2e-11} 0
+ {t0+3*seg-2e-11} 0 {t0+3*seg+2e-11} {vdd} {t0+4*seg-2e-11} {vdd} {t0+4*seg+2e-11} 0
+ {t0+5*seg-2e-11} 0 {t0+5*seg+2e-11} {vdd} {t0+6*seg-2e-11} {vdd} {t0+6*seg+2e-11} 0
+ {t0+7*seg-2e-11} 0 {t0+7*seg+2e-11} {vdd} {t0+8*seg-2e-11} {vdd} {t0+8*seg+2e-11} 0
+ {t0+9*seg-2e-11} 0 {t0+9*seg+2e-11} {vdd} {t0+10*seg-2e-11} {vdd} {t0+10*seg+2e-11} 0
+ {t0+11*seg-2e-11} 0 {t0+11*seg+2e-11} {vdd} {t0+12*seg-2e-11} {vdd} {t0+12*seg+2e-11} 0
+ {t0+13*seg-2e-11} 0 {t0+13*seg+2e-11} {vdd} {t0+14*seg-2e-11} {vdd} {t0+14*seg+2e-11} 0
+ {t0+15*seg-2e-11} 0 {t0+15*seg+2e-11} {vdd})
vds1 ds1 0 pwl(
+ 0 0 {t0+2*seg-2e-11} 0 {t0+2*seg+2e-11} {vdd} {t0+4*seg-2e-11} {vdd} {t0+4*seg+2e-11} 0
+ {t0+6*seg-2e-11} 0 {t0+6*seg+2e-11} {vdd} {t0+8*seg-2e-11} {vdd} {t0+8*seg+2e-11} 0
+ {t0+10*seg-2e-11} 0 {t0+10*seg+2e-11} {vdd} {t0+12*seg-2e-11} {vdd} {t0+12*seg+2e-11} 0
+ {t0+14*seg-2e-11} 0 {t0+14*seg+2e-11} {vdd})
vds2 ds2 0 pwl(
+ 0 0 {t0+4*seg-2e-11} 0 {t0+4*seg+2e-11} {vdd} {t0+8*seg-2e-11} {vdd} {t0+8*seg+2e-11} 0
+ {t0+12*seg-2e-11} 0 {t0+12*seg+2e-11} {vdd})
vds3 ds3 0 pwl(
+ 0 0 {t0+8*seg-2e-11} 0 {t0+8*seg+2e-11} {vdd})

* far die clock path
xbias iref en half vbn ib vdd_rx 0 bias
xpad_rcp rxck_p vdd_rx 0 pad_esd
xpad_rcn rxck_n vdd_rx 0 pad_esd
xfclk rxck_p rxck_n fa_p fa_n half vbn vdd_rx 0 fclk_amp
xdeskew fa_p fa_n ds0 ds1 ds2 ds3 ib dk_p dk_n en vdd_rx 0 deskew
xtree dk_p dk_n
+ l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+ div_p div_n half vbn vdd_rx 0 rx_ck1250tree
xl1 l1_p l1_n vbn vdd_rx 0 ckload
xl2 l2_p l2_n vbn vdd_rx 0 ckload
xl3 l3_p l3_n vbn vdd_rx 0 ckload
xl4 l4_p l4_n vbn vdd_rx 0 ckload
xl5 l5_p l5_n vbn vdd_rx 0 ckload
xl6 l6_p l6_n vbn vdd_rx 0 ckload
xl7 l7_p l7_n vbn vdd_rx 0 ckload
xldiv div_p div_n vbn vdd_rx 0 ckload

* far die data path
xpad_rp rx_p vdd_rx 0 pad_esd
xpad_rn rx_n vdd_rx 0 pad_esd
xrxamp rx_p rx_n 0 0 0 0 0 0 ra_p ra_n half vbn vdd_rx 0 rx_amp
xreplica ra_p ra_n ib rd_p rd_n en half vbn vdd_rep 0 rx_replica
xdemux1 rd_p rd_n l0_p l0_n qe_p qe_n qo_p qo_n half vbn vdd_rx 0 demux12
xdemux1_hold qe_p qe_n qo_p qo_n 0 demux12_hold
cqe_p qe_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqe_n qe_n 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_p qo_p 0 25f $ second-stage demux12 data pair and wire, estimate
cqo_n qo_n 0 25f $ second-stage demux12 data pair and wire, estimate

.control
let found = vector(8)
let mode = 0
while mode < 2
  if mode = 1
    alterparam ui=800p
    alterparam half=1
    reset
  end
  let ui = 400e-12*(1 + mode)
  let lat = 1e-9 + 0.5e-9*mode
  let seg = 4*ui + lat
  let t0 = 2e-9
  let tstop = t0 + 16*seg + ui
  save rd_p rd_n xdemux1.ckp xdemux1.ckn i(vrep)
  tran 2p $&tstop 0 20p
  let vd = v(rd_p) - v(rd_n)
  let vc = v(xdemux1.ckp) - v(xdemux1.ckn)

  * data eye centre: circular mean of 32 data crossings, unwrapped against the first
  let tfrom = t0 + ui
  let sum = 0
  let k = 1
  while k <= 32
    meas tran tx when vd=0 cross=$&k from=$&tfrom
    if k = 1
      let tfirst = tx
    end
    let dt = tx - tfirst
    let sum = sum + dt - ui*floor(dt/ui + 0.5)
    let k = k + 1
  end
  let centre = tfirst + sum/32 + ui/2

  * clock against the eye centre, four crossings a code
  let residue = vector(16)
  let code = 0
  while code < 16
    let tfrom = t0 + code*seg + lat
    let sum = 0
    let k = 1
    while k <= 4
      meas tran tx when vc=0 cross=$&k from=$&tfrom
      let dt = tx - centre
      let sum = sum + dt - ui*floor(dt/ui + 0.5)
      let k = k + 1
    end
    let residue[code] = sum/4
    let code = code + 1
  end
  let best = 0
  let code = 1
  while code < 16
    if abs(residue[code]) < abs(residue[best])
      let best = code
    end
    let code = code + 1
  end

  * replica eye at the demux12 input, sampled at the eye centre of each bit
  let kfirst = ceil((t0 + ui - centre)/ui)
  let klast = floor((tstop - ui - centre)/ui)
  let high = 10
  let low = -10
  let k = kfirst
  while k <= klast
    let ts = centre + k*ui
    meas tran vs find vd at=$&ts
    if vs > 0
      let high = min(high, vs)
    else
      let low = max(low, vs)
    end
    let k = k + 1
  end
  meas tran irep avg i(vrep) from=$&t0 to=$&tstop

  let found[4*mode] = best
  let found[4*mode + 1] = 1e12*residue[best]
  let found[4*mode + 2] = 1e3*(high - low)*(high lt 10)*(low gt -10)
  let found[4*mode + 3] = -1e3*irep
  echo "mode $&mode: offsets in ps from code 0"
  print 1e12*residue
  destroy all
  let mode = mode + 1
end

let code = found[0]
let offset_ps = found[1]
let replica_eye_mv = found[2]
let replica_ma = found[3]
let code_half = found[4]
let offset_half_ps = found[5]
let replica_eye_half_mv = found[6]
let replica_half_ma = found[7]
echo "code = $&code"
echo "offset_ps = $&offset_ps"
echo "replica_eye_mv = $&replica_eye_mv"
echo "replica_ma = $&replica_ma"
echo "code_half = $&code_half"
echo "offset_half_ps = $&offset_half_ps"
echo "replica_eye_half_mv = $&replica_eye_half_mv"
echo "replica_half_ma = $&replica_half_ma"
.endc
.end
