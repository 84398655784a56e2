clock trees with their leaf loads: skew, slew and the Q branch against the I tree
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clk_rx_in.spice
.include $ROOT/cells/tx_itree.spice
.include $ROOT/cells/tx_qbranch.spice
.include $ROOT/cells/tx_ck625tree.spice
.include $ROOT/cells/rx_ck1250tree.spice
.include $ROOT/cells/rx_ck625tree.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_mux2.spice
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/cml2cmos.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup VDD 0 {vdd}
vload VDDL 0 {vdd}
vscki VDD VDD_CKI 0
vsitree VDD VDD_ITREE 0
vsqbr VDD VDD_QBR 0
ven EN 0 {vdd}
vhalf HALF 0 {half}
.param half=0
vrst RST 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vrstb RSTB 0 pwl(0 0 0.7n 0 0.75n {vdd})

* one bias block a die
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k
ireff IREFF 0 {50u*iref_scale}
rreff IREFF 0 1meg
xbiasf IREFF EN HALF VBNF IBF VDD 0 bias
ribf VDD IBF 10k

* I and Q clocks, 600 mVppd from 50 ohm legs, 50 ps edges, Q 200 ps behind I
vip ip 0 pulse(0.45 0.75 0 50p 50p 350p 800p)
vin in 0 pulse(0.75 0.45 0 50p 50p 350p 800p)
vqp qp 0 pulse(0.45 0.75 200p 50p 50p 350p 800p)
vqn qn 0 pulse(0.75 0.45 200p 50p 50p 350p 800p)
rip ip CKI_P 50
rin in CKI_N 50
rqp qp CKQ_P 50
rqn qn CKQ_N 50
xcki CKI_P CKI_N ci_p ci_n VBN VDD_CKI 0 clk_rx_in
xckr CKI_P CKI_N cr_p cr_n VBNF VDD 0 clk_rx_in
xckq CKQ_P CKQ_N cq_p cq_n VBN VDD 0 clk_rx_in

* near die I tree, lane 0 a real rank-2 cell, the divider on its own leaf
xitree ci_p ci_n i0_p i0_n i1_p i1_n i2_p i2_n i3_p i3_n i4_p i4_n i5_p i5_n i6_p i6_n i7_p i7_n
+ idiv_p idiv_n HALF VBN VDD_ITREE 0 tx_itree
xrank2 VDD 0 0 VDD i0_p i0_n r2_p r2_n HALF VBN VDDL 0 mcml_mux2
xli1 i1_p i1_n li1_p li1_n HALF VBN VDDL 0 mcml_ckbuf
xli2 i2_p i2_n li2_p li2_n HALF VBN VDDL 0 mcml_ckbuf
xli3 i3_p i3_n li3_p li3_n HALF VBN VDDL 0 mcml_ckbuf
xli4 i4_p i4_n li4_p li4_n HALF VBN VDDL 0 mcml_ckbuf
xli5 i5_p i5_n li5_p li5_n HALF VBN VDDL 0 mcml_ckbuf
xli6 i6_p i6_n li6_p li6_n HALF VBN VDDL 0 mcml_ckbuf
xli7 i7_p i7_n li7_p li7_n HALF VBN VDDL 0 mcml_ckbuf
xdivn idiv_p idiv_n c625_p c625_n c625q_p c625q_n RST HALF VBN VDD 0 mcml_div2
xc625qload c625q_p c625q_n nqa nqb EN VDDL 0 cml2cmos

* Q branch and the replica cell
xqbranch cq_p cq_n q_p q_n HALF VBN VDD_QBR 0 tx_qbranch
xreplica VDD 0 0 VDD q_p q_n rp_p rp_n HALF VBN VDDL 0 mcml_mux2

* CK625 tree in CML, lane 0 two real rank-1 cells
xk625 c625_p c625_n
+ k0a_p k0a_n k0b_p k0b_n k1a_p k1a_n k1b_p k1b_n k2a_p k2a_n k2b_p k2b_n k3a_p k3a_n k3b_p k3b_n
+ k4a_p k4a_n k4b_p k4b_n k5a_p k5a_n k5b_p k5b_n k6a_p k6a_n k6b_p k6b_n k7a_p k7a_n k7b_p k7b_n
+ kw_p kw_n HALF VBN VDD 0 tx_ck625tree
xrank1a VDD 0 0 VDD k0a_p k0a_n r1a_p r1a_n HALF VBN VDDL 0 mcml_mux2
xrank1b VDD 0 0 VDD k0b_p k0b_n r1b_p r1b_n HALF VBN VDDL 0 mcml_mux2
xlk1a k1a_p k1a_n lk1a_p lk1a_n HALF VBN VDDL 0 mcml_ckbuf
xlk1b k1b_p k1b_n lk1b_p lk1b_n HALF VBN VDDL 0 mcml_ckbuf
xlk2a k2a_p k2a_n lk2a_p lk2a_n HALF VBN VDDL 0 mcml_ckbuf
xlk2b k2b_p k2b_n lk2b_p lk2b_n HALF VBN VDDL 0 mcml_ckbuf
xlk3a k3a_p k3a_n lk3a_p lk3a_n HALF VBN VDDL 0 mcml_ckbuf
xlk3b k3b_p k3b_n lk3b_p lk3b_n HALF VBN VDDL 0 mcml_ckbuf
xlk4a k4a_p k4a_n lk4a_p lk4a_n HALF VBN VDDL 0 mcml_ckbuf
xlk4b k4b_p k4b_n lk4b_p lk4b_n HALF VBN VDDL 0 mcml_ckbuf
xlk5a k5a_p k5a_n lk5a_p lk5a_n HALF VBN VDDL 0 mcml_ckbuf
xlk5b k5b_p k5b_n lk5b_p lk5b_n HALF VBN VDDL 0 mcml_ckbuf
xlk6a k6a_p k6a_n lk6a_p lk6a_n HALF VBN VDDL 0 mcml_ckbuf
xlk6b k6b_p k6b_n lk6b_p lk6b_n HALF VBN VDDL 0 mcml_ckbuf
xlk7a k7a_p k7a_n lk7a_p lk7a_n HALF VBN VDDL 0 mcml_ckbuf
xlk7b k7b_p k7b_n lk7b_p lk7b_n HALF VBN VDDL 0 mcml_ckbuf
xkconv kw_p kw_n kwc kwcb EN VDDL 0 cml2cmos
xword312 ck312 ck312b kwc ck312b RSTB VDDL 0 sg13g2_dfrbp_1

* far die CK1250r tree, fed here from a clock input cell in place of the deskew, lane 0 a real demux12
xrtree cr_p cr_n e0_p e0_n e1_p e1_n e2_p e2_n e3_p e3_n e4_p e4_n e5_p e5_n e6_p e6_n e7_p e7_n
+ rdiv_p rdiv_n HALF VBNF VDD 0 rx_ck1250tree
xdemux1 VDD 0 e0_p e0_n qe_p qe_n qo_p qo_n HALF VBNF VDDL 0 demux12
xdemux1_hold qe_p qe_n qo_p qo_n 0 demux12_hold
xle1 e1_p e1_n le1_p le1_n HALF VBNF VDDL 0 mcml_ckbuf
xle2 e2_p e2_n le2_p le2_n HALF VBNF VDDL 0 mcml_ckbuf
xle3 e3_p e3_n le3_p le3_n HALF VBNF VDDL 0 mcml_ckbuf
xle4 e4_p e4_n le4_p le4_n HALF VBNF VDDL 0 mcml_ckbuf
xle5 e5_p e5_n le5_p le5_n HALF VBNF VDDL 0 mcml_ckbuf
xle6 e6_p e6_n le6_p le6_n HALF VBNF VDDL 0 mcml_ckbuf
xle7 e7_p e7_n le7_p le7_n HALF VBNF VDDL 0 mcml_ckbuf
xdivf rdiv_p rdiv_n fqa_p fqa_n fqb_p fqb_n RST HALF VBNF VDD 0 mcml_div2

* far die CK625r_a and CK625r_b trees, lane 0 two real second-stage cells
xr625 fqa_p fqa_n fqb_p fqb_n
+ a0_p a0_n a1_p a1_n a2_p a2_n a3_p a3_n a4_p a4_n a5_p a5_n a6_p a6_n a7_p a7_n
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ fw_p fw_n EN VDD 0 rx_ck625tree
xdemuxe VDD 0 a0_p a0_n qee_p qee_n qeo_p qeo_n HALF VBNF VDDL 0 demux12 units=4 ckunits=8
xdemuxe_hold qee_p qee_n qeo_p qeo_n 0 demux12_hold side=4.08u
xdemuxo VDD 0 b0_p b0_n qoe_p qoe_n qoo_p qoo_n HALF VBNF VDDL 0 demux12 units=4 ckunits=8
xdemuxo_hold qoe_p qoe_n qoo_p qoo_n 0 demux12_hold side=4.08u
xla1 a1_p a1_n la1_p la1_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla2 a2_p a2_n la2_p la2_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla3 a3_p a3_n la3_p la3_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla4 a4_p a4_n la4_p la4_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla5 a5_p a5_n la5_p la5_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla6 a6_p a6_n la6_p la6_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xla7 a7_p a7_n la7_p la7_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb1 b1_p b1_n lb1_p lb1_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb2 b2_p b2_n lb2_p lb2_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb3 b3_p b3_n lb3_p lb3_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb4 b4_p b4_n lb4_p lb4_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb5 b5_p b5_n lb5_p lb5_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb6 b6_p b6_n lb6_p lb6_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xlb7 b7_p b7_n lb7_p lb7_n HALF VBNF VDDL 0 mcml_ckbuf units=8
xfword312 fck312 fck312b fw_n fck312b RSTB VDDL 0 sg13g2_dfrbp_1

.control
tran 10p 4.6n

* leaf edges, each the first rising crossing from 200 ps before lane 0's
let ileaves = vector(8)
let eleaves = vector(8)
let kleaves = vector(16)
let aleaves = vector(8)
let bleaves = vector(8)

meas tran iref0 when v(i0_p)=v(i0_n) rise=1 from=2.4n
meas tran eref0 when v(e0_p)=v(e0_n) rise=1 from=2.4n
meas tran kref0 when v(k0a_p)=v(k0a_n) rise=1 from=2.2n
meas tran aref0 when v(a0_p)=v(a0_n) rise=1 from=2.2n
meas tran bref0 when v(b0_p)=v(b0_n) rise=1 from=2.2n

* A failed meas keeps the value of the lane before, so each is set to -1 s first, and a
* tree with a lane that never switches prints a skew of 1e12 ps or more.
foreach lane 0 1 2 3 4 5 6 7
  let ti = -1
  let te = -1
  let ta = -1
  let tb = -1
  let tka = -1
  let tkb = -1
  meas tran ti when v(i{$lane}_p)=v(i{$lane}_n) rise=1 from=iref0-200p
  let ileaves[$lane] = ti
  meas tran te when v(e{$lane}_p)=v(e{$lane}_n) rise=1 from=eref0-200p
  let eleaves[$lane] = te
  meas tran ta when v(a{$lane}_p)=v(a{$lane}_n) rise=1 from=aref0-200p
  let aleaves[$lane] = ta
  meas tran tb when v(b{$lane}_p)=v(b{$lane}_n) rise=1 from=bref0-200p
  let bleaves[$lane] = tb
  meas tran tka when v(k{$lane}a_p)=v(k{$lane}a_n) rise=1 from=kref0-200p
  let kleaves[2*$lane] = tka
  meas tran tkb when v(k{$lane}b_p)=v(k{$lane}b_n) rise=1 from=kref0-200p
  let kleaves[2*$lane+1] = tkb
end

let itree_skew_ps = (vecmax(ileaves)-vecmin(ileaves))*1e12 + 1e12*(vecmin(ileaves) lt 0)
let rx1250_skew_ps = (vecmax(eleaves)-vecmin(eleaves))*1e12 + 1e12*(vecmin(eleaves) lt 0)
let ck625_skew_ps = (vecmax(kleaves)-vecmin(kleaves))*1e12 + 1e12*(vecmin(kleaves) lt 0)
let rx625a_skew_ps = (vecmax(aleaves)-vecmin(aleaves))*1e12 + 1e12*(vecmin(aleaves) lt 0)
let rx625b_skew_ps = (vecmax(bleaves)-vecmin(bleaves))*1e12 + 1e12*(vecmin(bleaves) lt 0)

* slew, 20 to 80 % of the differential swing at lane 7
let vi7 = v(i7_p)-v(i7_n)
meas tran i7hi max vi7 from=2.4n to=4.6n
let i7lo = -i7hi
meas tran i7a when vi7=0.6*i7lo rise=1 from=2.4n
meas tran i7b when vi7=0.6*i7hi rise=1 from=i7a
let itree_slew_ps = (i7b-i7a)*1e12
let ve7 = v(e7_p)-v(e7_n)
meas tran e7hi max ve7 from=2.4n to=4.6n
meas tran e7a when ve7=-0.6*e7hi rise=1 from=2.4n
meas tran e7b when ve7=0.6*e7hi rise=1 from=e7a
let rx1250_slew_ps = (e7b-e7a)*1e12
let vk7 = v(k7b_p)-v(k7b_n)
meas tran k7hi max vk7 from=2.2n to=4.6n
meas tran k7a when vk7=-0.6*k7hi rise=1 from=2.2n
meas tran k7b when vk7=0.6*k7hi rise=1 from=k7a
let ck625_slew_ps = (k7b-k7a)*1e12
meas tran a7a when v(a7_p)=0.2*vdd rise=1 from=2.2n
meas tran a7b when v(a7_p)=0.8*vdd rise=1 from=a7a
meas tran b7a when v(b7_p)=0.2*vdd rise=1 from=2.2n
meas tran b7b when v(b7_p)=0.8*vdd rise=1 from=b7a
let rx625_slew_ps = (max(a7b-a7a, b7b-b7a))*1e12

* A divider that stops dividing leaves wiggles of a few mV on its tree, whose crossings would still
* give a skew and a slew, so each CML swing must reach 0.2 V or the run stops without figures.
let vfqa = v(fqa_p)-v(fqa_n)
meas tran fqahi max vfqa from=2.2n to=4.6n
if i7hi < 0.2 or e7hi < 0.2 or k7hi < 0.2 or fqahi < 0.2
  echo "Error: a tree or divider stopped switching, peaks i7 $&i7hi e7 $&e7hi k7b $&k7hi far QA $&fqahi V"
  quit 1
end

* Q branch against the I tree, net of the 200 ps quadrature
meas tran tq when v(q_p)=v(q_n) rise=1 from=iref0
let qbranch_iq_ps = (tq-iref0-200p)*1e12
meas tran tqi when v(ci_p)=v(ci_n) rise=1 from=iref0-400p
let itree_delay_ps = (iref0-tqi)*1e12

let skew_ps = max(max(max(itree_skew_ps, rx1250_skew_ps), max(ck625_skew_ps, rx625a_skew_ps)), rx625b_skew_ps)
let slew_ps = max(max(itree_slew_ps, rx1250_slew_ps), max(ck625_slew_ps, rx625_slew_ps))

meas tran isup avg i(vsup) from=2.4n to=4.6n
let idd_ma = -isup*1e3
meas tran icki avg i(vscki) from=2.4n to=4.6n
meas tran iitree avg i(vsitree) from=2.4n to=4.6n
meas tran iqbr avg i(vsqbr) from=2.4n to=4.6n
let clk_rx_in_ma = icki*1e3
let itree_ma = iitree*1e3
let qbranch_ma = iqbr*1e3

echo "itree_skew_ps = $&itree_skew_ps"
echo "itree_slew_ps = $&itree_slew_ps"
echo "itree_delay_ps = $&itree_delay_ps"
echo "qbranch_iq_ps = $&qbranch_iq_ps"
echo "ck625_skew_ps = $&ck625_skew_ps"
echo "ck625_slew_ps = $&ck625_slew_ps"
echo "rx1250_skew_ps = $&rx1250_skew_ps"
echo "rx1250_slew_ps = $&rx1250_slew_ps"
echo "rx625a_skew_ps = $&rx625a_skew_ps"
echo "rx625b_skew_ps = $&rx625b_skew_ps"
echo "rx625_slew_ps = $&rx625_slew_ps"
echo "skew_ps = $&skew_ps"
echo "slew_ps = $&slew_ps"
echo "idd_ma = $&idd_ma"
echo "clk_rx_in_ma = $&clk_rx_in_ma"
echo "itree_ma = $&itree_ma"
echo "qbranch_ma = $&qbranch_ma"
.endc
.end
