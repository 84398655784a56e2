* rx_amp input offset over mismatch samples, one instance a sample, code 0
.include mismatch_header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vhalf half 0 0

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias
rib vdd ib 10k

* input pair at the line's common mode
vid drive 0 0
ecm_p line_p 0 vdd 0 1
ecm_n line_n 0 vdd 0 1
eline_p pad_p line_p drive 0 0.5
eline_n pad_n line_n drive 0 -0.5
vcm_p pad_p in_p 0.15
vcm_n pad_n in_n 0.15

* one amplifier a sample, each with its own draw of every device
$AMPLIFIERS

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* op by source stepping alone, in about half the iterations of gmin stepping here
option noopiter gminsteps=0
dc vid -0.06 0.06 4m
wrdata mismatch.txt $OUTPUTS
rusage totcputime totiter traniter
.endc
.end
