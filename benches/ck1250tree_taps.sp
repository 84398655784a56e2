rx_ck1250tree divider tap against leaf 0, with the lane's loads
.include $ROOT/cells/rx_ck1250tree.spice
.include $ROOT/cells/demux12.spice
.include $ROOT/cells/demux12_hold.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_div2.spice
.include $ROOT/cells/bias.spice
.include $ROOT/benches/lane_loads.spice

.option rshunt=1e9

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* deskewed CK1250r from 458 ohm legs, 40 ps edges
vphase phase 0 pulse(-1 1 0.4n 40p 40p 360p 800p)
bck_p src_p 0 v={vdd}-0.275+0.275*v(phase)
bck_n src_n 0 v={vdd}-0.275-0.275*v(phase)
rck_p src_p CK_P 458
rck_n src_n CK_N 458

* tree, the first-stage demux12 on leaf 0, the divider on DIV and seven other lanes
xtree CK_P CK_N L0_P L0_N L1_P L1_N L2_P L2_N L3_P L3_N L4_P L4_N L5_P L5_N L6_P L6_N L7_P L7_N DIV_P DIV_N HALF VBN VDD 0 rx_ck1250tree
vd D 0 {vdd-0.275}
xfirst D D L0_P L0_N QE_P QE_N QO_P QO_N HALF VBN VDD 0 demux12
xfirst_hold QE_P QE_N QO_P QO_N 0 demux12_hold
vrst RST 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xdiv DIV_P DIV_N A_P A_N B_P B_N RST HALF VBN VDD 0 mcml_div2
xl1 L1_P L1_N VBN VDD 0 ckload
xl2 L2_P L2_N VBN VDD 0 ckload
xl3 L3_P L3_N VBN VDD 0 ckload
xl4 L4_P L4_N VBN VDD 0 ckload
xl5 L5_P L5_N VBN VDD 0 ckload
xl6 L6_P L6_N VBN VDD 0 ckload
xl7 L7_P L7_N VBN VDD 0 ckload

.control
tran 5p 12n
let div = v(DIV_P) - v(DIV_N)
let leaf = v(L0_P) - v(L0_N)
let ckin = v(CK_P) - v(CK_N)
meas tran tdiv when div=0 rise=1 from=8n
meas tran tleaf when leaf=0 rise=1 from=8n
meas tran tin when ckin=0 rise=1 from=8n
let in_to_div_ps = (tdiv - tin) * 1e12
let div_to_leaf_ps = (tleaf - tdiv) * 1e12
echo "in_to_div_ps = $&in_to_div_ps"
echo "div_to_leaf_ps = $&div_to_leaf_ps"
.endc
.end
