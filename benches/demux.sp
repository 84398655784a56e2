demux12 first and second stage on 2.5 Gb/s PRBS7 through rx_amp and rx_replica, setup and hold
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/rx_amp.spice
.include $ROOT/cells/rx_replica.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/rx_ck625tree.spice
.include $ROOT/benches/lane_loads.spice

* 1 Gohm from every node to ground, so that the operating point converges with the bias block
.option rshunt=1e9

* a start for the deskew's reference line; the transient's operating point fails at slow_cold without
* it, and at fast with the low supply's value
.nodeset v(IB)={vdd > 1.23 ? 0.55 : 0.6}

* CK1250r phase to start from, near the centre at typ behind the replica; the control block recentres it
.param t_ck=0.40n

vsup VDD 0 {vdd}
vamp VDDA 0 {vdd}
vdmx VDDD 0 {vdd}
vrep VDDR 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0
vcode LO 0 0

* bias from the reference current
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF EN HALF VBN IB VDD 0 bias
* the deskew's reference diode, which the replicas mirror
xibdiode IB IB VDD VDD sg13_lv_pmos w=1u l=0.25u

* PRBS7 (x^7 + x^6 + 1, seed 1111111), bit n from n*400 ps, 80 ps edges
.include $ROOT/benches/demux_bits.spice

* line at the pad, 300 mVppd differential from 50 ohm legs
bline_p src_p 0 v={vdd}-0.15+0.075*v(bits)
bline_n src_n 0 v={vdd}-0.15-0.075*v(bits)
rleg_p src_p PAD_P 50
rleg_n src_n PAD_N 50
Xpad_p PAD_P VDD 0 pad_esd
Xpad_n PAD_N VDD 0 pad_esd

Xamp PAD_P PAD_N LO LO LO LO LO LO RA_P RA_N HALF VBN VDDA 0 rx_amp
Xreplica RA_P RA_N IB RD_P RD_N EN HALF VBN VDDR 0 rx_replica

* CK1250r from two tree leaves (458 ohm legs, 40 ps edges)
vphase phase 0 pulse(-1 1 {t_ck} 40p 40p 360p 800p)
bck_p ck_src_p 0 v={vdd}-0.275+0.275*v(phase)
bck_n ck_src_n 0 v={vdd}-0.275-0.275*v(phase)
rck_p ck_src_p CK_P 458
rck_n ck_src_n CK_N 458
rdiv_p ck_src_p DIV_P 458
rdiv_n ck_src_n DIV_N 458

* divider, reset released while CK is low, so it keeps its phase when the clock moves
vrst RST 0 pwl(0 {vdd} {t_ck+2.95n} {vdd} {t_ck+3n} 0)
Xdiv DIV_P DIV_N CKA_P CKA_N CKB_P CKB_N RST HALF VBN VDD 0 mcml_div2

* CMOS trees, leaf 0 of each to this lane, the other seven lanes as clock-input loads
Xtree CKA_P CKA_N CKB_P CKB_N
+ LA0_P LA0_N LA1_P LA1_N LA2_P LA2_N LA3_P LA3_N LA4_P LA4_N LA5_P LA5_N LA6_P LA6_N LA7_P LA7_N
+ LB0_P LB0_N LB1_P LB1_N LB2_P LB2_N LB3_P LB3_N LB4_P LB4_N LB5_P LB5_N LB6_P LB6_N LB7_P LB7_N
+ WD_P WD_N EN VDD 0 rx_ck625tree
Xleaf1 LA1_P LA1_N LB1_P LB1_N VBN VDD 0 ckload2 units=8
Xleaf2 LA2_P LA2_N LB2_P LB2_N VBN VDD 0 ckload2 units=8
Xleaf3 LA3_P LA3_N LB3_P LB3_N VBN VDD 0 ckload2 units=8
Xleaf4 LA4_P LA4_N LB4_P LB4_N VBN VDD 0 ckload2 units=8
Xleaf5 LA5_P LA5_N LB5_P LB5_N VBN VDD 0 ckload2 units=8
Xleaf6 LA6_P LA6_N LB6_P LB6_N VBN VDD 0 ckload2 units=8
Xleaf7 LA7_P LA7_N LB7_P LB7_N VBN VDD 0 ckload2 units=8
cwd_p WD_P 0 5f $ word clock flip-flop input
cwd_n WD_N 0 5f $ word clock flip-flop input

* Through the converters and the CMOS tree, the edges of tree a (from QA) reach the QE cell
* about 470 ps after QE changes at typ, so QE takes tree a. On tree b its setup falls to 50 ps.
Xfirst RD_P RD_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDDD 0 demux12
Xfirst_hold QE_P QE_N QO_P QO_N 0 demux12_hold
Xsecond_e QE_P QE_N LA0_P LA0_N QEE_P QEE_N QEO_P QEO_N HALF VBN VDDD 0 demux12 units=4 ckunits=8
Xsecond_e_hold QEE_P QEE_N QEO_P QEO_N 0 demux12_hold side=4.08u
Xsecond_o QO_P QO_N LB0_P LB0_N QOE_P QOE_N QOO_P QOO_N HALF VBN VDDD 0 demux12 units=4 ckunits=8
Xsecond_o_hold QOE_P QOE_N QOO_P QOO_N 0 demux12_hold side=4.08u

* converters as the second-stage load
Xconv0 QEE_P QEE_N S0 S0B EN VDD 0 cml2cmos
Xconv1 QEO_P QEO_N S1 S1B EN VDD 0 cml2cmos
Xconv2 QOE_P QOE_N S2 S2B EN VDD 0 cml2cmos
Xconv3 QOO_P QOO_N S3 S3B EN VDD 0 cml2cmos
cs0 S0 0 5f $ des4to8 input
cs1 S1 0 5f $ des4to8 input
cs2 S2 0 5f $ des4to8 input
cs3 S3 0 5f $ des4to8 input

.control
save v(RA_P) v(RA_N) v(RD_P) v(RD_N) v(QE_P) v(QE_N) v(QO_P) v(QO_N) v(phase)
save v(xfirst.ckp) v(xfirst.ckn) v(xsecond_e.ckp) v(xsecond_e.ckn) v(xsecond_o.ckp) v(xsecond_o.ckn)
save v(QEE_P) v(QEE_N) v(QEO_P) v(QEO_N) v(QOE_P) v(QOE_N) v(QOO_P) v(QOO_N)
save i(vamp) i(vrep) i(vdmx)

* first pass: put the first stage's clock edges midway between its data crossings, as the deskew
* search does in the lane, because the data path's delay moves from corner to corner
tran 20p 30n
let ui = 400p
let d_first = v(RD_P) - v(RD_N)
let ck_first = v(xfirst.ckp) - v(xfirst.ckn)
let tphase = -1
let tref = -1
meas tran tphase when v(phase)=0 rise=1
meas tran tref when ck_first=0 cross=1 from=12n
if tphase < 0 or tref < 0
  echo "Error: no first-stage clock edge in the centring run"
  quit 1
end
let count = 12
let spread = 0
let k = 1
while k <= count
  let td = -1
  meas tran td when d_first=0 cross=$&k from=12n
  if td < 0
    echo "Error: fewer than $&count data crossings in the centring run"
    quit 1
  end
  let offset = td - tref
  let offset = offset - ui*floor(offset/ui)
  if k = 1
    let phase0 = offset
  end
  let offset = offset - phase0
  let spread = spread + offset - ui*floor(offset/ui + 0.5)
  let k = k + 1
end
let shift = phase0 + spread/count + ui/2
let shift = shift - ui*floor(shift/ui + 0.5)
let t_centre = tphase - 20p + shift
let ck_phase_ps = t_centre*1e12
echo "ck_phase_ps = $&ck_phase_ps"
alterparam t_ck = $&t_centre
reset

* second pass, measured
tran 20p 66n

let d_first = v(RD_P) - v(RD_N)
let d_second_e = v(QE_P) - v(QE_N)
let d_second_o = v(QO_P) - v(QO_N)
let ck_first = v(xfirst.ckp) - v(xfirst.ckn)
let ck_second_e = v(xsecond_e.ckp) - v(xsecond_e.ckn)
let ck_second_o = v(xsecond_o.ckp) - v(xsecond_o.ckn)

* Margins are taken at the clock inside each cell, after its own ckbuf, where the masters close.
* Every clock edge between the first and the last data crossing of 12 to 64 ns counts, less a
* 50 ps guard at both ends. A meas can miss a crossing within one time step of its from or to,
* so every search window reaches 50 ps past its clock edge and holds dfirst or dlast well inside.
* A crossing within 50 ps of an edge then shows as a margin under 50 ps or a negative one.
* A failed meas keeps its old value, so each starts from -1 and a miss stops the run with an error.
let guard = 50p
foreach cell first second_e second_o
  let data = d_$cell
  let clock = ck_$cell
  let dfirst = -1
  let dlast = -1
  meas tran dfirst when data=0 cross=1 from=12n
  meas tran dlast when data=0 cross=LAST from=12n to=64n
  if dfirst < 0 or dlast < dfirst + 4*guard
    echo "Error: $cell data has no crossings from 12 to 64 ns"
    quit 1
  end
  let setup = 1
  let hold = 1
  let edges = 0
  let k = 1
  let tc = -1
  meas tran tc when clock=0 cross=1 from=dfirst+guard
  while tc < dlast - guard
    if tc < 0 or k > 400
      echo "Error: $cell clock stops before its last data crossing"
      quit 1
    end
    let tb = -1
    let ta = -1
    meas tran tb when data=0 cross=LAST from=dfirst-guard to=tc+guard
    meas tran ta when data=0 cross=1 from=tc-guard to=dlast+guard
    if tb < 0 or ta < 0
      echo "Error: $cell data crossing missing around a clock edge"
      quit 1
    end
    if tc - tb < setup
      let setup = tc - tb
    end
    if ta - tc < hold
      let hold = ta - tc
    end
    let edges = edges + 1
    let k = k + 1
    let tc = -1
    meas tran tc when clock=0 cross=$&k from=dfirst+guard
  end
  if edges < 10
    echo "Error: $cell has only $&edges clock edges between its data crossings"
    quit 1
  end
  let setup_$cell = setup*1e12
  let hold_$cell = hold*1e12
end

let setup_ps = setup_second_e
if setup_second_o < setup_ps
  let setup_ps = setup_second_o
end
let hold_ps = hold_second_e
if hold_second_o < hold_ps
  let hold_ps = hold_second_o
end
echo "first_setup_ps = $&setup_first"
echo "first_hold_ps = $&hold_first"
echo "setup_e_ps = $&setup_second_e"
echo "hold_e_ps = $&hold_second_e"
echo "setup_o_ps = $&setup_second_o"
echo "hold_o_ps = $&hold_second_o"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

meas tran amp_avg avg i(vamp) from=12n to=64n
meas tran rep_avg avg i(vrep) from=12n to=64n
meas tran dmx_avg avg i(vdmx) from=12n to=64n
let rx_amp_ma = -1000*amp_avg
let rx_replica_ma = -1000*rep_avg
let demux12_ma = -1000*dmx_avg/3
echo "rx_amp_ma = $&rx_amp_ma"
echo "rx_replica_ma = $&rx_replica_ma"
echo "demux12_ma = $&demux12_ma"

* the four 625 Mb/s outputs, differential, for the bit comparison
let qee = v(QEE_P) - v(QEE_N)
let qeo = v(QEO_P) - v(QEO_N)
let qoe = v(QOE_P) - v(QOE_N)
let qoo = v(QOO_P) - v(QOO_N)
let cke = ck_second_e
let cko = ck_second_o
wrdata demux_out.txt qee qeo qoe qoo cke cko
.endc
.end
