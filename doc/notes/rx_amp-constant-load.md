# rx_amp output common mode at full offset code

offset_dac sinks the current of its set bits from one output, so with the old cell the loads carried
up to 0.36 mA more at full code than at code 0. At slow_cold the output common mode fell by 0.10 V at
full speed and 0.20 V in half-speed mode (where the DAC kept its full current into doubled loads),
and the tracking demux12 latch lost tail headroom with it. Each cleared bit now switches an equal
source into the amplifier's tail instead, so the two loads carry the same total current at every
code. The complement sources are single scaled unit devices rather than the DAC's stacks of four,
because their only job is the load current and the stacks would have doubled the DAC's gate load on
VBN. The fixed tail was cut from 20 to 14 units, so the loads still carry about 20 units.

The old cells were run in the same deck at slow_cold for the first column.

| figure (benches/rxamp.sp, slow_cold, schematic) | old cell | new cell |
|---|---|---|
| output common mode shift at code +31 or -31, full speed, mV | -105.6 | -6.8 |
| the same in half-speed mode, mV | -207.2 | -2.2 |
| demux12 latch tail top at the data crossing, code 0 / full code, V | 0.170 / 0.112 | 0.173 / 0.169 |
| the same in half-speed mode, V | 0.215 / 0.087 | 0.228 / 0.227 |

At typ the new cell moves its common mode by -2.3 mV (+2.5 mV in half-speed mode) at full code.

Because the tail now carries the cleared bits' current, the input pair runs at 14 units at full code
and at about 20 units at code 0. With the DAC's original stacks of 4 um units and a 13-unit tail the
pair was starved at full code: the range grew to 108 mV at typ with steps of 5 mV at the top. The
stack devices were narrowed to 3.2 um, which brings the range to 77.4 mV at typ (74.8 mV at
slow_cold) with a first step of 2.0 mV and a last step of 3.3 mV.
