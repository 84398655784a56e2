* both dies' bias blocks from EN, each loaded by its die's tail units
.include header.spice
.include cells.spice
.include bias_loads.spice

vsup vdd 0 {vdd}
vhalf half 0 0
vdrain dload 0 0.3

* enable from a 1 kohm driver
ven en_src 0 pwl(0 0 $EN_AT 0 $EN_END {vdd})
ren en_src en 1k

* reference currents with their source resistance
iref_n iref_n 0 {50u*iref_scale}
rref_n iref_n 0 1meg
cref_n iref_n 0 1p
iref_f iref_f 0 {50u*iref_scale}
rref_f iref_f 0 1meg
cref_f iref_f 0 1p

xbias_n iref_n en half vbn_n ib_n vdd 0 bias
xbias_f iref_f en half vbn_f ib_f vdd 0 bias
rib_n vdd ib_n 10k
cwire_n vbn_n 0 1p $ wire estimate of the die's bias line
cwire_f vbn_f 0 1p $ wire estimate of the die's bias line

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50p $STOP 0 200p
wrdata bias.txt v(vbn_n) v(vbn_f) v(lane_n) v(lane_f)
rusage totcputime totiter traniter
.endc
.end
