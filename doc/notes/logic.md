# Logic of both dies

rtl/ holds the synthesisable SystemVerilog of the slice's two dies, near_top and far_top, with the
analog ports of slice_analog. Every lane's words are 16 bits, bit 0 sent first. The near die runs on
the host word clock (156.25 MHz), which is also its host bus clock, and crosses into ck312 in the
serialiser FIFO. The far die's registers and mode control run on its own host bus clock, and its lane
logic runs on fck312 with a word enable every other cycle. The far lane logic keeps its state while
fck312 is stopped, and its asynchronous reset is released at power-up before that clock first runs.

## Modes

The host writes MODE on both dies at once. mode_ctrl on each die takes every change through idle:
EN low for four bus cycles, HALF changed a cycle ahead of EN, EN high, and the divider reset held for
the count in SETTLE (5 far bus cycles and 6 near cycles after reset, the 30 ns that the bias may take).
The host sets SETTLE past the dies' real bias settling, the near die's a cycle past the far die's, so
the far divider is free before the forwarded clock starts. A set that has not been trained is trained as soon as the clock runs. A trained set is
loaded from the far die's registers and the near die sends only the wake preamble. The host starts
with full, idle, half, idle and full, which trains both sets, and reads the far die's failed lanes to
clear those lanes in the near die's LANE_ENABLE.

A lane switch only opens while its die runs. The far die gates a lane as soon as it fails in a
training and keeps it gated until EN falls, and every lane of a set comes up with EN. A lane switch
that closed on the running bias would dip it for every other lane.

## Training schedule

Both dies run the same schedule from the start of their own word clock. Each phase opens and closes
with a 16-word guard in which the far die takes no samples, so the far die may lag by up to 16 words.

| phase | words | near die sends | far die does |
|---|---|---|---|
| offset, even lanes | 436 | BAL on even lanes, PRBS15 on odd lanes | offset_cal on even lanes |
| offset, odd lanes | 436 | BAL on odd lanes, PRBS15 on even lanes | offset_cal on odd lanes |
| deskew | 3240 | PRBS7 on every lane | deskew_search over the lanes that calibrated |
| preamble | 48 | the preamble word 0x06B7 | word alignment, lanes not aligned at the end fail |
| data | | host words (or PRBS15, CONFIG bit 0) | words out with rx_valid |

A wake skips to an 8-word preamble. The forwarded clock has no BAL, so the far divider keeps running
through calibration.

offset_cal votes over 512 bits a step. It measures both ends of the range first, which gives the
direction of the trim and fails the lane if the votes do not cross half, then bisects in six steps
and checks the crossing code and its two neighbours, keeping the vote nearest half.

deskew_search sets the coarse DAC range to a threshold of 2 coarse codes above and below the lane's
own trim and records for every lane which of the 16 codes pass 8 PRBS7 words without error. A lane
with no passing code, or whose window misses the codes that most lanes pass, fails at the first
threshold. The threshold then moves outwards in steps of 3 coarse codes until the windows shared by
the remaining lanes hold at most 5 codes, or one becomes empty, and the code is the mean of the
centres of the last two shared windows. When a step leaves no shared window, or would pass the DAC's
range, the threshold goes back and moves by single codes.

rx_gearbox compares all 16 offsets of a 32-bit window with the preamble at every word and takes a
slip after two matches at one offset in a row. Its realign flag is set by EN low, without a clock,
and only a found preamble clears it.

## Registers

Both dies have the same map. A write with a reserved value, to a read-only address, or to MODE,
LANE_ENABLE, CONFIG or SETTLE while a change of mode or a training is under way is refused and sets
the refused flag. So is a LANE_ENABLE write that turns a lane on while the die's EN is high, because
its lane switch would close on the running bias.

| address | name | contents |
|---|---|---|
| 0x00 | MODE | 0 idle, 1 full rate, 2 half rate (3 reserved) |
| 0x01 | LANE_ENABLE | lane tails on, one bit a lane |
| 0x02 | CONFIG | bit 0: PRBS15 as data (near), PRBS15 error count (far) |
| 0x03 | STATUS | bit 0 busy, 1 and 2 full and half set trained, 3 refused, 4 clock (ck312 near, forwarded clock far), 6:5 mode, 7 steady, 8 FIFO underflow (near) |
| 0x04 | CLEAR | bit 0 clears the refused flag |
| 0x05, 0x06 | FAIL_FULL, FAIL_HALF | failed lanes of each set |
| 0x07 | ALIGNED | lanes aligned now |
| 0x08 | DESKEW | bits 3:0 full-rate code, 7:4 half-rate code |
| 0x09 | TRAININGS | trainings run since reset |
| 0x0A, 0x0B | REASON_FULL, REASON_HALF | two bits a lane: 1 offset, 2 deskew, 3 alignment |
| 0x0C, 0x0D | SLIP_LOW, SLIP_HIGH | word slip of lanes 0 to 3 and 4 to 7, four bits each |
| 0x0E | SETTLE | bus cycles that the divider reset is held after EN rises (1 to 63) |
| 0x10 to 0x17 | OFFSET | bits 5:0 full-rate code, 13:8 half-rate code (sign bit 5) |
| 0x18 to 0x1F | ERRORS | words with a PRBS15 error in data |

## Checks

`make logic` runs the logic bench (tb/run.py) in Icarus on the model and its typical parameter file,
and the reset test. `--simulator verilator` builds the same bench in Verilator, and `--standin` swaps
the model for the testbench's stand-in (Icarus only). `make logic-lint` runs Verilator's lint (-Wall) on both tops, and `make logic-synth`
synthesises both with Yosys (read_slang) and fails on any latch.
