bias block bench: settling from power-up, from EN in both modes, and the current set
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lane_gate.spice

* supplies ramped from zero as at power-up
vsup VDD 0 pwl(0 0 1n {vdd})
vload VDDL 0 pwl(0 0 1n {vdd})
vdrain DLOAD 0 0.3

* reference current with its source resistance
iref IREF 0 pwl(0 0 0.5n 0 0.6n {50u*iref_scale} 60n {50u*iref_scale} 61n {52u*iref_scale} 90n {52u*iref_scale} 91n {50u*iref_scale})
rref IREF 0 1meg
cref IREF 0 1p

* EN from a 1 kohm driver: on with the supply, idle from 100 ns to 160 ns and 260 ns to 320 ns.
* HALF changes only while EN is low, at 130 ns and 290 ns.
ven ENDRV 0 pwl(0 0 1n {vdd} 100n {vdd} 100.1n 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0 320n 0 320.1n {vdd})
ren ENDRV EN 1k
vhalf HALFDRV 0 pwl(0 0 130n 0 130.1n {vdd} 290n {vdd} 290.1n 0)
rhalf HALFDRV HALF 1k

x1 IREF EN HALF VBN IB VDD 0 bias

* The near die of the lane bench: 1284 tail units. Each group lumps the cells' local gate
* filters (1 kohm and 0.3 to 0.43 pF a cell, 500 ohm and 1.2 pF at the driver).
cwire VBN 0 1p $ wire estimate of the bias line
xrclock VBN gclock 0 rsil w=10u l=43u $ 34 filters in parallel, about 30 ohm
xcclock gclock 0 cap_cmim w=85.8u l=85.8u $ 11 pF
xtclock DLOAD gclock 0 0 sg13_lv_nmos w=4u l=0.5u m=796 $ clock inputs, trees, divider, replica cell, seven lanes' clock buffers
xrcdrv VBN gcdrv 0 rsil w=1u l=48u $ 333 ohm, predriver and driver filters in parallel
xccdrv gcdrv 0 cap_cmim w=40u l=40u $ 2.4 pF
xtcdrv DLOAD gcdrv 0 0 sg13_lv_nmos w=4u l=0.5u m=148 $ clock lane predriver and driver

* the data lane behind its lane switch
vlane LANEEN 0 pwl(0 0 1n {vdd})
xgate VBN LANEEN VBNL 0 lane_gate
cwirel VBNL 0 0.5p $ wire estimate of the lane branch
xrmux VBNL gmux 0 rsil w=4u l=38u $ 15 filters in parallel, about 67 ohm
xcmux gmux 0 cap_cmim w=61.5u l=61.5u $ 5.7 pF
xtmux DLOAD gmux 0 0 sg13_lv_nmos w=4u l=0.5u m=192 $ three mux2 cells
xrdrv VBNL gdrv 0 rsil w=1u l=48u $ 333 ohm
xcdrv gdrv 0 cap_cmim w=40u l=40u $ 2.4 pF
xtdrv DLOAD gdrv 0 0 sg13_lv_nmos w=4u l=0.5u m=148 $ predriver and driver

* one unit straight on VBN as the current probe
vprobe DPROBE 0 0.3
xprobe DPROBE VBN 0 0 sg13_lv_nmos w=4u l=0.5u

* deskew input
xdeskew IB IB VDDL VDDL sg13_lv_pmos w=2u l=0.5u

* second bias with the lightest line a die can have, the least damped case: every lane switch
* open and only the far die's clock path on VBN (200 units, 2 pF of local filters)
iref2 IREF2 0 pwl(0 0 0.5n 0 0.6n {50u*iref_scale} 60n {50u*iref_scale} 61n {52u*iref_scale} 90n {52u*iref_scale} 91n {50u*iref_scale})
rref2 IREF2 0 1meg
vsup2 VDD2 0 pwl(0 0 1n {vdd})
x2 IREF2 EN HALF VBN2 IB2 VDD2 0 bias
cwire2 VBN2 0 0.2p $ wire estimate of a short bias line
xrclock2 VBN2 gclock2 0 rsil w=2u l=43u $ about 150 ohm
xcclock2 gclock2 0 cap_cmim w=36.5u l=36.5u $ 2 pF
xtclock2 DLOAD gclock2 0 0 sg13_lv_nmos w=4u l=0.5u m=200 $ receiver, CK1250r tree, divider
xdeskew2 IB2 IB2 VDD2 VDD2 sg13_lv_pmos w=2u l=0.5u

.control
tran 20p 420n

* settled levels in each mode
meas tran vbn_full avg v(vbn) from=50n to=60n
meas tran vbn_half avg v(vbn) from=240n to=260n
meas tran vbn_end avg v(vbn) from=400n to=420n
meas tran iu_full avg i(vprobe) from=50n to=60n
meas tran iu_halfm avg i(vprobe) from=240n to=260n
meas tran idsk_full avg i(vload) from=50n to=60n
meas tran idsk_halfm avg i(vload) from=240n to=260n
meas tran ibias_avg avg i(vsup) from=50n to=60n
meas tran ileak_avg avg i(vsup) from=140n to=160n
meas tran vbnl_end avg v(vbnl) from=400n to=420n
meas tran drain_full avg v(x1.tailtop) from=50n to=60n
meas tran drain_halfm avg v(x1.tailtop) from=240n to=260n

* IREF step of 4 % at 60 ns
meas tran vbn_step avg v(vbn) from=80n to=90n
meas tran vbn_peak max v(vbn) from=61n to=90n
meas tran vbn2_final avg v(vbn2) from=50n to=60n
meas tran vbn2_step avg v(vbn2) from=80n to=90n
meas tran vbn2_peak max v(vbn2) from=61n to=90n

* settling to 1 %: from the supply ramp, from EN in half-speed mode, from EN at full speed
let band_up = abs(v(vbn) - vbn_full) - 0.01*vbn_full
meas tran t_up when band_up=0 fall=last from=0 to=60n
let band_half = abs(v(vbn) - vbn_half) - 0.01*vbn_half
meas tran t_half when band_half=0 fall=last from=160n to=260n
let band_full = abs(v(vbn) - vbn_end) - 0.01*vbn_end
meas tran t_full when band_full=0 fall=last from=320n to=420n
let band_lane = abs(v(vbnl) - vbnl_end) - 0.01*vbnl_end
meas tran t_lane when band_lane=0 fall=last from=320n to=420n

let iu_ua = -iu_full*1e6
let iu_half_ua = -iu_halfm*1e6
let idsk_ua = -idsk_full*1e6
let idsk_half_ua = -idsk_halfm*1e6
let ibias_ua = -ibias_avg*1e6
let ileak_ua = -ileak_avg*1e6
let settle_powerup_ns = t_up*1e9
let settle_half_ns = (t_half - 160.1n)*1e9
let settle_ns = (t_full - 320.1n)*1e9
let settle_lane_ns = (t_lane - 320.1n)*1e9
let vbn_v = vbn_full
let vbn_half_v = vbn_half
let replica_drain_v = drain_full
let replica_drain_half_v = drain_halfm
let overshoot_pct = 100*(vbn_peak - vbn_step)/(vbn_step - vbn_full)
let overshoot_noload_pct = 100*(vbn2_peak - vbn2_step)/(vbn2_step - vbn2_final)
print iu_ua iu_half_ua idsk_ua idsk_half_ua settle_ns settle_half_ns settle_lane_ns settle_powerup_ns ibias_ua ileak_ua vbn_v vbn_half_v replica_drain_v replica_drain_half_v overshoot_pct overshoot_noload_pct
.endc
.end
