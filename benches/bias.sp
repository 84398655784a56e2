bias block bench: both dies' bias with their whole loads, settling from power-up and from EN in both modes
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lane_gate.spice

* One group of alike local gate filters in parallel: n cells' rsil of r each, their cap_cmim of c
* each and all their tail units, lumped into one resistor, one capacitor and one transistor.
* Parallel equal branches lump exactly, and the groups keep the cells' own time constants apart.
.subckt filters VBN GATE DLOAD VSS params: n=1 r=1k c=0.3p units=8
xr VBN GATE VSS rsil w={0.5u*n*1000/r} l=73u
xc GATE VSS cap_cmim w={sqrt(n*c/1.5e-15)*1e-6} l={sqrt(n*c/1.5e-15)*1e-6}
xt DLOAD GATE VSS VSS sg13_lv_nmos w=4u l=0.5u m={units}
.ends filters

* near data lane behind its lane switch: three mcml_mux2 (nine latch, three clock buffer and three
* output filters, 156 units), cml_predrv (24 units) and cml_driver (100 units behind 500 ohm)
.subckt nearlane VBN LANEEN BRANCH DLOAD VDD VSS
xgate VBN LANEEN BRANCH VDD VSS lane_gate
cwire BRANCH VSS 0.5p $ wire estimate of the lane branch
xmux BRANCH gmux DLOAD VSS filters n=15 r=1k c=0.3777p units=156
xpredrv BRANCH gpredrv DLOAD VSS filters n=1 r=1k c=1.176p units=24
xdriver BRANCH gdriver DLOAD VSS filters n=1 r=500 c=1.176p units=100
.ends nearlane

* far data lane behind its lane switch: rx_amp (14 units, its offset DAC's 31 stacks of four and
* the complement sources on the same filter), rx_replica (14 units), the first demux12 (four latch
* and one clock buffer filter, 48 units) and the two second-stage cells at half size (eight latch
* and two clock buffer filters, 48 units)
.subckt farlane VBN LANEEN BRANCH DLOAD VDD VSS
xgate VBN LANEEN BRANCH VDD VSS lane_gate
cwire BRANCH VSS 0.5p $ wire estimate of the lane branch
xamp BRANCH gamp DLOAD VSS filters n=1 r=1k c=0.15p units=14
xcomp DLOAD gamp VSS VSS sg13_lv_nmos w=23.2u l=0.5u $ complement sources
xdaca DLOAD gamp daca VSS sg13_lv_nmos w=3.2u l=0.5u m=31
xdacb daca gamp dacb VSS sg13_lv_nmos w=3.2u l=0.5u m=31
xdacc dacb gamp dacc VSS sg13_lv_nmos w=3.2u l=0.5u m=31
xdacd dacc gamp VSS VSS sg13_lv_nmos w=3.2u l=0.5u m=31
xreplica BRANCH greplica DLOAD VSS filters n=1 r=1k c=0.096p units=14
xdemux BRANCH gdemux DLOAD VSS filters n=5 r=1k c=0.4056p units=48
xsecond BRANCH gsecond DLOAD VSS filters n=10 r=1k c=0.2322p units=48
.ends farlane

* supplies ramped from zero as at power-up
vsup VDD 0 pwl(0 0 1n {vdd})
vsupf VDDF 0 pwl(0 0 1n {vdd})
vsup2 VDD2 0 pwl(0 0 1n {vdd})
vload VDDL 0 pwl(0 0 1n {vdd})
vdrain DLOAD 0 0.3
vlane LANEEN 0 pwl(0 0 1n {vdd})

* reference currents with their source resistance, a 4 % step from 150 ns to 200 ns
.param iref0={50u*iref_scale}
.param iref1={52u*iref_scale}
iref IREF 0 pwl(0 0 0.5n 0 0.6n {iref0} 150n {iref0} 151n {iref1} 200n {iref1} 201n {iref0})
rref IREF 0 1meg
cref IREF 0 1p
ireff IREFF 0 pwl(0 0 0.5n 0 0.6n {iref0} 150n {iref0} 151n {iref1} 200n {iref1} 201n {iref0})
rreff IREFF 0 1meg
creff IREFF 0 1p
iref2 IREF2 0 pwl(0 0 0.5n 0 0.6n {iref0} 150n {iref0} 151n {iref1} 200n {iref1} 201n {iref0})
rref2 IREF2 0 1meg
cref2 IREF2 0 1p

* EN from a 1 kohm driver: on with the supply, idle from 210 ns to 270 ns and 420 ns to 480 ns.
* HALF changes only while EN is low, at 240 ns and 450 ns.
ven ENDRV 0 pwl(0 0 1n {vdd} 210n {vdd} 210.1n 0 270n 0 270.1n {vdd} 420n {vdd} 420.1n 0 480n 0 480.1n {vdd})
ren ENDRV EN 1k
vhalf HALFDRV 0 pwl(0 0 240n 0 240.1n {vdd} 450n {vdd} 450.1n 0)
rhalf HALFDRV HALF 1k

* near die, every lane switch closed: the clock path on VBN (400 units) and eight lanes of
* 280 units, 2,640 units and 71.5 pF of local filter caps in all
x1 IREF EN HALF VBN IB VDD 0 bias
cwire VBN 0 1p $ wire estimate of the bias line
xckin VBN gckin DLOAD 0 filters n=2 r=1k c=0.294p units=36 $ clk_rx_in for I and Q
xtrees VBN gtrees DLOAD 0 filters n=3 r=1k c=0.384p units=136 $ tx_itree, tx_ck625tree, tx_qbranch
xdivrep VBN gdivrep DLOAD 0 filters n=9 r=1k c=0.3714p units=104 $ mcml_div2 and the replica mcml_mux2
xpredrvc VBN gpredrvc DLOAD 0 filters n=1 r=1k c=1.176p units=24 $ clock cml_predrv
xdriverc VBN gdriverc DLOAD 0 filters n=1 r=500 c=1.176p units=100 $ clock cml_driver
xlane0 VBN LANEEN VBNL DLOAD VDD 0 nearlane
xlane1 VBN LANEEN VBNL1 DLOAD VDD 0 nearlane
xlane2 VBN LANEEN VBNL2 DLOAD VDD 0 nearlane
xlane3 VBN LANEEN VBNL3 DLOAD VDD 0 nearlane
xlane4 VBN LANEEN VBNL4 DLOAD VDD 0 nearlane
xlane5 VBN LANEEN VBNL5 DLOAD VDD 0 nearlane
xlane6 VBN LANEEN VBNL6 DLOAD VDD 0 nearlane
xlane7 VBN LANEEN VBNL7 DLOAD VDD 0 nearlane

* one unit straight on VBN as the current probe
vprobe DPROBE 0 0.3
xprobe DPROBE VBN 0 0 sg13_lv_nmos w=4u l=0.5u

* deskew input
xdeskew IB IB VDDL VDDL sg13_lv_pmos w=2u l=0.5u

* far die, every lane switch closed: the clock path on VBN (fclk_amp, rx_ck1250tree and
* mcml_div2, 136 units) and eight lanes of 172 units, 1,512 units and 52.5 pF of local caps in all
x3 IREFF EN HALF VBNF IBF VDDF 0 bias
cwiref VBNF 0 1p $ wire estimate of the bias line
xtreef VBNF gtreef DLOAD 0 filters n=1 r=1k c=0.216p units=60 $ rx_ck1250tree
xclockf VBNF gclockf DLOAD 0 filters n=5 r=1k c=0.321p units=76 $ fclk_amp and mcml_div2
xlanef0 VBNF LANEEN VBNFL DLOAD VDDF 0 farlane
xlanef1 VBNF LANEEN VBNFL1 DLOAD VDDF 0 farlane
xlanef2 VBNF LANEEN VBNFL2 DLOAD VDDF 0 farlane
xlanef3 VBNF LANEEN VBNFL3 DLOAD VDDF 0 farlane
xlanef4 VBNF LANEEN VBNFL4 DLOAD VDDF 0 farlane
xlanef5 VBNF LANEEN VBNFL5 DLOAD VDDF 0 farlane
xlanef6 VBNF LANEEN VBNFL6 DLOAD VDDF 0 farlane
xlanef7 VBNF LANEEN VBNFL7 DLOAD VDDF 0 farlane
xdeskewf IBF IBF VDDF VDDF sg13_lv_pmos w=2u l=0.5u

* third bias with the lightest line a die can have, the least damped case: every lane switch
* open and only the far die's clock path on VBN
x2 IREF2 EN HALF VBN2 IB2 VDD2 0 bias
cwire2 VBN2 0 0.2p $ wire estimate of a short bias line
xtree2 VBN2 gtree2 DLOAD 0 filters n=1 r=1k c=0.216p units=60 $ rx_ck1250tree
xclock2 VBN2 gclock2 DLOAD 0 filters n=5 r=1k c=0.321p units=76 $ fclk_amp and mcml_div2
xdeskew2 IB2 IB2 VDD2 VDD2 sg13_lv_pmos w=2u l=0.5u

.control
tran 20p 630n 0 200p

* settled levels in each mode
meas tran vbn_full avg v(vbn) from=130n to=150n
meas tran vbn_half avg v(vbn) from=400n to=420n
meas tran vbn_end avg v(vbn) from=610n to=630n
meas tran vbnf_full avg v(vbnf) from=130n to=150n
meas tran vbnf_half avg v(vbnf) from=400n to=420n
meas tran vbnf_end avg v(vbnf) from=610n to=630n
meas tran vbnl_half avg v(vbnl) from=400n to=420n
meas tran vbnl_end avg v(vbnl) from=610n to=630n
meas tran vbnfl_half avg v(vbnfl) from=400n to=420n
meas tran vbnfl_end avg v(vbnfl) from=610n to=630n
meas tran iu_full avg i(vprobe) from=130n to=150n
meas tran iu_halfm avg i(vprobe) from=400n to=420n
meas tran idsk_full avg i(vload) from=130n to=150n
meas tran idsk_halfm avg i(vload) from=400n to=420n
meas tran ibias_avg avg i(vsup) from=130n to=150n
meas tran ileak_avg avg i(vsup) from=250n to=270n
meas tran drain_full avg v(x1.tailtop) from=130n to=150n
meas tran drain_halfm avg v(x1.tailtop) from=400n to=420n
meas tran vbn_idle max v(vbn) from=269n to=270n
meas tran vbnf_idle max v(vbnf) from=269n to=270n

* IREF step of 4 % at 150 ns
meas tran vbn_step avg v(vbn) from=190n to=200n
meas tran vbn_peak max v(vbn) from=151n to=200n
meas tran vbn2_final avg v(vbn2) from=130n to=150n
meas tran vbn2_step avg v(vbn2) from=190n to=200n
meas tran vbn2_peak max v(vbn2) from=151n to=200n

* settling to 1 %: from the supply ramp, and from EN in half-speed mode and at full speed
let band_up = abs(v(vbn) - vbn_full) - 0.01*vbn_full
meas tran t_up when band_up=0 fall=last from=0 to=150n
let band_half = abs(v(vbn) - vbn_half) - 0.01*vbn_half
meas tran t_half when band_half=0 fall=last from=270n to=420n
let band_full = abs(v(vbn) - vbn_end) - 0.01*vbn_end
meas tran t_full when band_full=0 fall=last from=480n to=630n
let band_lane = abs(v(vbnl) - vbnl_end) - 0.01*vbnl_end
meas tran t_lane when band_lane=0 fall=last from=480n to=630n
let band_lane_half = abs(v(vbnl) - vbnl_half) - 0.01*vbnl_half
meas tran t_lane_half when band_lane_half=0 fall=last from=270n to=420n
let band_far_up = abs(v(vbnf) - vbnf_full) - 0.01*vbnf_full
meas tran t_far_up when band_far_up=0 fall=last from=0 to=150n
let band_far_half = abs(v(vbnf) - vbnf_half) - 0.01*vbnf_half
meas tran t_far_half when band_far_half=0 fall=last from=270n to=420n
let band_far = abs(v(vbnf) - vbnf_end) - 0.01*vbnf_end
meas tran t_far when band_far=0 fall=last from=480n to=630n
let band_far_lane = abs(v(vbnfl) - vbnfl_end) - 0.01*vbnfl_end
meas tran t_far_lane when band_far_lane=0 fall=last from=480n to=630n
let band_far_lane_half = abs(v(vbnfl) - vbnfl_half) - 0.01*vbnfl_half
meas tran t_far_lane_half when band_far_lane_half=0 fall=last from=270n to=420n

let iu_ua = -iu_full*1e6
let iu_half_ua = -iu_halfm*1e6
let idsk_ua = -idsk_full*1e6
let idsk_half_ua = -idsk_halfm*1e6
let ibias_ua = -ibias_avg*1e6
let ileak_ua = -ileak_avg*1e6
let settle_powerup_ns = t_up*1e9
let settle_half_ns = (t_half - 270.1n)*1e9
let settle_ns = (t_full - 480.1n)*1e9
let settle_lane_ns = (t_lane - 480.1n)*1e9
let settle_lane_half_ns = (t_lane_half - 270.1n)*1e9
let settle_far_powerup_ns = t_far_up*1e9
let settle_far_ns = (t_far - 480.1n)*1e9
let settle_far_half_ns = (t_far_half - 270.1n)*1e9
let settle_far_lane_ns = (t_far_lane - 480.1n)*1e9
let settle_far_lane_half_ns = (t_far_lane_half - 270.1n)*1e9
let vbn_v = vbn_full
let vbn_half_v = vbn_half
let vbn_idle_mv = 1000*vbn_idle
let vbnf_idle_mv = 1000*vbnf_idle
let replica_drain_v = drain_full
let replica_drain_half_v = drain_halfm
let overshoot_pct = 100*(vbn_peak - vbn_step)/(vbn_step - vbn_full)
let overshoot_noload_pct = 100*(vbn2_peak - vbn2_step)/(vbn2_step - vbn2_final)
print iu_ua iu_half_ua idsk_ua idsk_half_ua settle_ns settle_half_ns settle_lane_ns settle_lane_half_ns settle_powerup_ns
print settle_far_ns settle_far_half_ns settle_far_lane_ns settle_far_lane_half_ns settle_far_powerup_ns
print ibias_ua ileak_ua vbn_v vbn_half_v vbn_idle_mv vbnf_idle_mv replica_drain_v replica_drain_half_v overshoot_pct overshoot_noload_pct
.endc
.end
