bias block bench
.include $ROOT/cells/bias.spice

vsup VDD 0 {vdd}
vload VDDL 0 {vdd}

* reference current with its source resistance
iref IREF 0 pwl(0 0 1n 0 2n {50u*iref_scale} 110n {50u*iref_scale} 111n {52u*iref_scale})
rref IREF 0 100k

* enable from a 1 kohm driver
ven ENDRV 0 pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0)
ren ENDRV EN 1k

x1 IREF EN VBN IB VDD 0 bias

* 1000 tail units and the bias line
vdrain DLOAD 0 0.3
xload DLOAD VBN 0 0 sg13_lv_nmos w=4u l=0.5u m=1000
cwire VBN 0 1p $ wire estimate of the bias line

* deskew input
xdeskew IB IB VDDL VDDL sg13_lv_pmos w=2u l=0.5u

* second bias with no tails on its line, the least damped case
iref2 IREF2 0 pwl(0 0 1n 0 2n {50u*iref_scale} 110n {50u*iref_scale} 111n {52u*iref_scale})
rref2 IREF2 0 100k
vsup2 VDD2 0 {vdd}
x2 IREF2 EN VBN2 IB2 VDD2 0 bias
cwire2 VBN2 0 0.2p $ wire estimate of a short bias line
xdeskew2 IB2 IB2 VDD2 VDD2 sg13_lv_pmos w=2u l=0.5u

.control
tran 20p 250n

meas tran iu_avg avg i(vdrain) from=100n to=110n
meas tran idsk_avg avg i(vload) from=100n to=110n
meas tran ibias_avg avg i(vsup) from=100n to=110n
meas tran ileak_avg avg i(vsup) from=230n to=250n
meas tran vbn_final avg v(vbn) from=100n to=110n
meas tran vbn_step avg v(vbn) from=160n to=170n
meas tran vbn_peak max v(vbn) from=111n to=170n
meas tran vbn2_final avg v(vbn2) from=100n to=110n
meas tran vbn2_step avg v(vbn2) from=160n to=170n
meas tran vbn2_peak max v(vbn2) from=111n to=170n

* settling to 1 % after the enable edge at 20.1 ns
let band = abs(v(vbn) - vbn_final) - 0.01*vbn_final
meas tran t_settle when band=0 fall=last from=20n to=110n

let iu_ua = -iu_avg/1000*1e6
let idsk_ua = -idsk_avg*1e6
let ibias_ua = -ibias_avg*1e6
let ileak_ua = -ileak_avg*1e6
let settle_ns = (t_settle - 20.1n)*1e9
let vbn_v = vbn_final
let overshoot_pct = 100*(vbn_peak - vbn_step)/(vbn_step - vbn_final)
let overshoot_noload_pct = 100*(vbn2_peak - vbn2_step)/(vbn2_step - vbn2_final)
print iu_ua idsk_ua settle_ns ibias_ua ileak_ua vbn_v overshoot_pct overshoot_noload_pct
.endc
.end
