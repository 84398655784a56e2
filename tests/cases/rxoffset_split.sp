rx_amp offset trim: offset_cal's search on the balanced line, residual and trim range, near and far supplies split
.include $ROOT/cells/rx_amp.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/bias.spice

vsup VDD 0 {vdd}
vlo LO 0 0

* bias from the reference current
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF VDD LO VBN IB VDD 0 bias
rib VDD IB 10k

* Schedule of one DC sweep. Steps 0 to 63 take every code in Gray order at zero input, because
* a step that flips one bit converges in about a fifth of the iterations of a binary count.
* Steps 64 to 138 sweep the input from -48 to 48 mV at code 0, from 40 to 136 mV at code -31
* and from -40 to -136 mV at code +31.
vstep step 0 dc 0

* line at the pad, balanced: 50 ohm legs 0.15 V under VDD, plus the scheduled input
bsched sched 0 v = v(step) < 63.5 ? 0 : (v(step) < 88.5 ? 0.004*(v(step) - 76) : (v(step) < 113.5 ? 0.004*(v(step) - 79) : -0.004*(v(step) - 104)))
vid drive sched dc 0
* copy of benches/rxoffset.sp with the line's common mode taken from the near die's supply (vdd_near)
* and every block on the far die's (vdd), for the split-supply crossed corners of tools/crossed.py
vnear VDD_NEAR 0 {vdd_near}
ecm_p line_p 0 VDD_NEAR 0 1
ecm_n line_n 0 VDD_NEAR 0 1
eline_p src_p line_p drive 0 0.5
eline_n src_n line_n drive 0 -0.5
vcm_p src_p cm_p 0.15
vcm_n src_n cm_n 0.15
rleg_p cm_p PAD_P 50
rleg_n cm_n PAD_N 50
Xpad_p PAD_P VDD 0 pad_esd
Xpad_n PAD_N VDD 0 pad_esd

* offset code register, bit 5 set for a negative code
bos0 OS0 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/1 + 0.01) - 2*floor(v(step)/2 + 0.005)) - (floor(v(step)/2 + 0.01) - 2*floor(v(step)/4 + 0.005))) : (v(step) < 88.5 ? 0 : 1))
bos1 OS1 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/2 + 0.01) - 2*floor(v(step)/4 + 0.005)) - (floor(v(step)/4 + 0.01) - 2*floor(v(step)/8 + 0.005))) : (v(step) < 88.5 ? 0 : 1))
bos2 OS2 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/4 + 0.01) - 2*floor(v(step)/8 + 0.005)) - (floor(v(step)/8 + 0.01) - 2*floor(v(step)/16 + 0.005))) : (v(step) < 88.5 ? 0 : 1))
bos3 OS3 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/8 + 0.01) - 2*floor(v(step)/16 + 0.005)) - (floor(v(step)/16 + 0.01) - 2*floor(v(step)/32 + 0.005))) : (v(step) < 88.5 ? 0 : 1))
bos4 OS4 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/16 + 0.01) - 2*floor(v(step)/32 + 0.005)) - (floor(v(step)/32 + 0.01) - 2*floor(v(step)/64 + 0.005))) : (v(step) < 88.5 ? 0 : 1))
bos5 OS5 0 v = v(VDD)*(v(step) < 63.5 ? abs((floor(v(step)/32 + 0.01) - 2*floor(v(step)/64 + 0.005)) - (floor(v(step)/64 + 0.01) - 2*floor(v(step)/128 + 0.005))) : (v(step) > 88.5 && v(step) < 113.5 ? 1 : 0))

* The demux12 load takes no current at DC, so it is left to benches/rxamp.sp.
Xamp PAD_P PAD_N OS0 OS1 OS2 OS3 OS4 OS5 Y_P Y_N LO VBN VDD 0 rx_amp

* The direct Newton start fails at every cold operating point here and costs about a hundred
* iterations, so gmin stepping starts at once.
.options noopiter

.control
dc vstep 0 138 1
let out = v(Y_P) - v(Y_N)

* decisions by signed code, index code + 31
* The register pattern of a code is the Gray value of its step, so the step is the pattern
* with the Gray code undone.
let code = vector(63) - 31
let pattern = 32*floor((abs(code) - code)/(2*abs(code) + 1) + 0.5) + abs(code)
let binary = 0*code
let position = 0*code
let k = 5
while k >= 0
  let binary = abs(binary - floor(pattern/2^k) + 2*floor(pattern/2^(k + 1)))
  let position = position + 2^k*binary
  let k = k - 1
end
let decision = 0*code
let index = 0
while index < 63
  let step = position[index]
  let decision[index] = out[step]
  let index = index + 1
end

let first = decision[31]
if first = 0
  echo "Error: offset search: no decision at code 0"
  quit 1
end

* sign, then binary search on the magnitude
let side = 1
if first > 0
  let side = -1
end
let magnitude = 0
let trial_step = 16
while trial_step >= 1
  let trial = magnitude + trial_step
  let index = 31 + side*trial
  if decision[index]*first > 0
    let magnitude = trial
  end
  let trial_step = trial_step/2
end

* +-1 check
if magnitude >= 31
  echo "Error: offset search: the offset lies beyond the trim range"
  quit 1
end
let index = 31 + side*(magnitude + 1)
if decision[index]*first > 0
  echo "Error: offset search: no sign change above the chosen code"
  quit 1
end
if magnitude > 0
  let index = 31 + side*(magnitude - 1)
  if decision[index]*first <= 0
    echo "Error: offset search: a sign change below the chosen code"
    quit 1
  end
end
let chosen = side*magnitude
if magnitude = 0
  let chosen = 0
end

* input nulls at code 0 and both ends
let null_zero = 1
let null_low = 1
let null_high = 1
meas dc null_zero find v(drive) when out=0 from=64 to=88
meas dc null_low find v(drive) when out=0 from=89 to=113
meas dc null_high find v(drive) when out=0 from=114 to=138
if null_zero = 1 | null_low = 1 | null_high = 1
  echo "Error: offset search: an input null lies outside its window"
  quit 1
end
let raw_mv = 1000*abs(null_zero)
let trim_pos_mv = 1000*(null_low - null_zero)
let trim_neg_mv = 1000*(null_zero - null_high)
let trim_range_mv = trim_pos_mv
if trim_neg_mv < trim_range_mv
  let trim_range_mv = trim_neg_mv
end
set chosen = "$&chosen"
set raw_mv = "$&raw_mv"
set trim_pos_mv = "$&trim_pos_mv"
set trim_neg_mv = "$&trim_neg_mv"
set trim_range_mv = "$&trim_range_mv"

* input null at the chosen code
let found = position[chosen + 31]
alter vstep dc = $&found
dc vid -20m 20m 2m
let out = v(Y_P) - v(Y_N)
let null_chosen = 1
meas dc null_chosen when out=0
if null_chosen = 1
  echo "Error: offset search: the residual lies outside its window"
  quit 1
end
let residual_mv = 1000*abs(null_chosen)

echo "code = $chosen"
echo "residual_mv = $&residual_mv"
echo "raw_mv = $raw_mv"
echo "trim_pos_mv = $trim_pos_mv"
echo "trim_neg_mv = $trim_neg_mv"
echo "trim_range_mv = $trim_range_mv"
.endc
.end
