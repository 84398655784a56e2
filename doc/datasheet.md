# Spalatch datasheet

Spalatch moves eight 2.5 Gb/s lanes and one forwarded 1.25 GHz clock between two dies on a silicon
interposer. Each die runs from 1.2 V (within 5 %) in IHP SG13G2 CMOS and takes a reference current of
50 uA from the host. The near die serialises a 16-bit host word per lane into a 2.5 Gb/s CML line
through a 4:1 tree of reduced-latch MCML 2:1 multiplexers. The far die samples the line on the
forwarded clock, after a 4-bit deskew, and deserialises it back to words on its own divided clock.
Logic on each die trains the slice: it trims every receiver's offset, centres the forwarded clock in
the eye, aligns the words, and keeps one set of codes for each of the two line rates.

Every circuit figure on this page comes from a simulation named by its bench and corner. The 2:1
cell (mcml_mux2) is drawn, and every bench that uses it simulates its extraction. Every other block is
a schematic with estimated wire loads. Figures marked model come from the real-number model (model/)
with parameters from block runs at the named corner.

## Operation

The bench supplies 1.25 GHz I and Q clocks (Q 200 ps after I), each through 50 ohm a leg with 50 ps
edges, and IREF = 50 uA from a source with 1 Mohm and 1 pF in parallel. Every current-mode tail is a
multiple of one unit device (sg13_lv_nmos, w = 4 um, l = 0.5 um) whose gate sits on its die's VBN
through a local rsil and cap_cmim filter. The bias block sets VBN so that a unit carries 0.55 V over
11 kohm of rsil, so every CML swing I R stays near 0.55 V as rsil moves from 0.68 to 1.48 times its
typical value. EN low on a die's bias block pulls VBN and IB to VSS and turns every tail of that die
off. HALF = 1 doubles the bias block's replica load, so every unit carries half its current, and each
cell doubles its own loads, so the swings hold in half-speed mode. Each data lane's cells hang on
their own branch of VBN behind a lane_gate switch, which the logic opens to gate a failed lane. A
lane switch is closed only while its die's EN is low, because closing it on a running bias line would
dip VBN for every other lane.

BAL opens a switch between a predriver's tail and its input pair, so the driver's legs carry equal
current and the line shows zero differential while the tail gate stays on VBN. BAL comes per data
lane from the logic, and the forwarded clock's predriver is never balanced.

At start-up the host writes MODE on both dies. Each die's mode controller raises EN, holds its divider
in reset for the count in the SETTLE register while the bias settles, and then lets the clocks run.
The two dies run the same training schedule from the start of their own word clocks: offset
calibration of even and then odd lanes, the deskew search on PRBS7, and word alignment on a preamble.
Both code sets (full and half rate) are trained at start-up. Later mode changes pass through idle and
load the stored codes, and the far die realigns its words on the preamble after every wake.

## Clocking

### Near die

The divider (mcml_div2) halves I into two 625 MHz latch outputs a quarter of their period apart. QA,
the latch that toggles on the rising edge of I at which rank 2 captures, drives tx_ck625tree, a CML
tree of three stages (a root of 16 tail units and two branch stages of 20) to the sixteen rank-1 clock
inputs of the eight lanes. QB is not used. The path from the I edge through the divider latch, the
tree and rank 1's clock buffer and selector takes about 400 ps at typ, so rank 1 changes near the
middle of the 800 ps I period, and rank 2 samples it with margin on both sides. A cml2cmos on the
tree's word-clock tap gives CMOS CK625, and a kit flip-flop on its rising edge divides it to the
312.5 MHz near word clock, which launches the words into ser8to4.

| corner | I edge to rank-1 outputs, ps | setup at rank 2's latches, ps | hold at rank 2's latches, ps |
|---|---|---|---|
| typ | 356 to 362 | 483 | 310 |
| slow | 471 to 483 | 376 | 411 |
| slow_cold | 342 to 351 | 494 | 296 |
| fast | 269 to 271 | 564 | 233 |
| fast_hot | 375 to 384 | 463 | 326 |

The figures come from benches/muxtree.sp on the schematic, with the I edge taken at rank 2's clock
pins and the margins behind rank 2's own clock buffer. Setup and hold at rank 1's latches from
ser8to4 are at least 371 ps at every corner (benches/ser8to4.sp, schematic).

CK625 comes from the divider's QA. The CML path after the divider adds about 400 ps at typ (68 ps in
the divider's clock buffer and latch, 215 ps from the tree's root to its leaves, 115 ps in rank 1's
clock buffer and selector), and 270 ps at fast and 480 ps at slow, so rank 1 changes well clear of
rank 2's capture edge and the margins stay above 230 ps (doc/notes/tx_ck625tree-divider-phase.md).

### Far die

The first demux12 samples the data on both edges of CK1250r, so QE and QO change 400 ps apart. The
QE cell is clocked from tree a (CK625r_a) and the QO cell from tree b (CK625r_b), a quarter period
later. Four cml2cmos convert their outputs, and rx_retime takes all four onto CK625r_a with CMOS
flip-flops. Each QE bit is taken one period after the CK625r_a edge that launched it and each QO bit
three quarters of a period after its launch, so the flip-flops keep at least 555 ps of setup at
full rate however long the second stage and its converter take. R0 and R2 then change after
CK625r_a's rise and R1 and R3 after its fall, two groups half a period apart on CMOS timing. The far
word clock is taken from tree b's word tap and divided by a kit flip-flop, so its edges fall between
the groups at every corner and in both modes. des4to8's inputs are wired in the order of the serial
bits, A0 = R0 (QEE), A1 = R2 (QOE), A2 = R1 (QEO), A3 = R3 (QOO), so far register bit k is serial
bit k of its byte (bit 0 first), as rx_gearbox takes it.

des4to8's transmission-gate latches decide between the word clock's edge and the later crossing of
their two internal phases, so each input's setup is read against that edge and its hold against
that crossing.

| corner | rate | retiming flip-flop setup / hold, ps | des4to8 input setup / hold, ps | word register setup / hold, ps | word errors (bits) |
|---|---|---|---|---|---|
| typ | full | 824 / 344 | 330 / 262 | 1380 / 1793 | 0 (113) |
| slow | full | 657 / 491 | 303 / 223 | 1276 / 1889 | 0 (113) |
| slow_cold | full | 811 / 329 | 303 / 211 | 1292 / 1875 | 0 (113) |
| fast | full | 932 / 249 | 347 / 311 | 1432 / 1750 | 0 (113) |
| fast_hot | full | 823 / 355 | 348 / 318 | 1408 / 1769 | 0 (113) |
| typ | half | 1749 / 614 | 731 / 661 | 2979 / 3392 | 0 (105) |
| slow | half | 1454 / 883 | 705 / 621 | 2875 / 3489 | 0 (105) |
| slow_cold | half | 1762 / 563 | 706 / 609 | 2893 / 3475 | 0 (105) |
| fast | half | 1939 / 439 | 752 / 708 | 3029 / 3351 | 0 (105) |
| fast_hot | half | 1713 / 658 | 747 / 719 | 3007 / 3369 | 0 (105) |

The full-rate figures come from benches/des4to8.sp and the half-rate ones from benches/des4to8_half.sp
(HALF = 1, behind rx_ck1250tree), schematic runs of commit 5045265, both with eight kit flip-flops
on the word clock as the word register and measured by lane/deserialiser.py. The word errors count
breaks of the PRBS7 recurrence at the register's outputs, bit k read as serial bit k. The half-rate
bench is a sign-off bench at every corner, and the lane's own figures are in the README. The
second-stage demux12 cells keep at least 128 ps of setup and hold at every corner in
benches/demux.sp on the cells of commit 203e687. Both block benches drive the divider from ideal
sources. In the lane the divider takes its clock from the DIV tap at the root of rx_ck1250tree, 68
to 91 ps ahead of leaf 0 (benches/ck1250tree_taps.sp), so the second stage's hold there is larger by
about as much. The sign-off rows are therefore measured on the lane's own waveforms
(lane/margins.py) with the block benches' definitions.

### Far clock and data paths

The forwarded clock passes fclk_amp, the deskew and two stages of rx_ck1250tree before it clocks the
first demux12, about 700 ps at typ. Each lane's data path therefore carries rx_replica between rx_amp
and the first demux12: a copy of the deskew held at code 8 on the same IB line, one stage of each
tree level and a clock-buffer copy, each at a fraction of the current and a multiple of the load
resistance. At code 8 the two paths are equal at every corner and in both modes, and the deskew trims
only their mismatch. The deskew's CMOS outputs reach the tree root through an rppd divider to VDD, so
the root sees CML levels.

| corner | code, full rate | clock against eye centre, ps | code, half rate | clock against eye centre, ps | replica eye at the demux12 input, mV (full / half) |
|---|---|---|---|---|---|
| typ | 4 | -1.5 | 4 | -0.6 | 549 / 590 |
| slow | 6 | +5.9 | 6 | +5.7 | 466 / 507 |
| slow_cold | 6 | +0.7 | 5 | -6.3 | 520 / 558 |
| fast | 3 | -1.0 | 3 | +1.7 | 595 / 627 |
| fast_hot | 2 | -2.0 | 3 | -2.9 | 572 / 613 |

The figures come from benches/farclk.sp (schematic, sign-off run of commit bade9a4), which steps the
code through 0 to 15 against the replica path, reads four clock crossings from 1.0 ns (1.5 ns at half
rate) after each step, and takes the code nearest the eye centre. At full rate (HALF = 0) the deskew
spans 167 ps at typ and 126 to 222 ps over the corners, with steps of 7.8 to 15.1 ps (benches/deskew.sp,
which runs at HALF = 0 only; schematic, sign-off run of commit 449cfe0). Its steps are larger at half
rate: read at the first demux12's clock, the far path's half-rate block runs of the same sign-off run
(model/extract.py) spanned 120 to 271 ps with largest steps of 12.1 to 25.6 ps, above 16 ps at typ,
slow and slow_cold (18.0, 22.9 and 25.6 ps), where the full-rate runs of the same path gave 9.4 to
17.0 ps. The logic's own search, on the model, chooses the codes that the lane runs on (README).

## Blocks

| block | function | current at typ, mA | bench |
|---|---|---|---|
| bias | VBN from IREF and an rsil replica with a cascode, IB for the deskew, EN and HALF | 0.88 | benches/bias.sp |
| lane_gate | a lane's switch on VBN and its pull-down | | benches/bias.sp |
| mcml_latch | clock-under-data latch, 0.55 V swing, 8 units (4 in the second-stage demux12, widths and tail scaled, resistors by 8/units) | 0.42 | benches/latch_tail.sp |
| mcml_ckbuf | local clock buffer, 16 units, clock CM 0.79 V at slow_cold | 0.85 | benches/latch_tail.sp |
| mcml_mux2 | reduced-latch 2:1: master latch on D1, master-slave on D2, selector, own mcml_ckbuf | 2.71 | benches/mux2.sp |
| mcml_div2 | latch pair in negative feedback with its own latches, QA and QB a quarter period apart, RST | 1.46 | benches/div2.sp |
| ser8to4 | static CMOS 2:1 with retiming latches, rail-to-rail pairs out | 0.15 | benches/ser8to4.sp |
| cml_predrv | predriver, BAL opens its tail switch | 1.25 | benches/driver.sp |
| cml_driver | 50 ohm rsil a leg, 100 tail units | 5.31 | benches/driver.sp |
| pad_esd | kit ESD diodes and the microbump, 120 fF | | benches/pad.sp |
| rx_amp | unterminated CML gain stage with offset_dac, constant load current at every code | 1.03 | benches/rxamp.sp |
| offset_dac | sign and 5 bits, 2.5 mV LSB input-referred | | benches/rxamp.sp |
| rx_replica | copy of the far clock path in the data path | 1.05 | benches/farclk.sp |
| demux12 | two master-slave latches on CK and CKB, own mcml_ckbuf; the second-stage cells run at half size (units=4, ckunits=8) | 2.47 first stage, 4.94 for all three cells | benches/demux.sp |
| demux12_hold | output delay caps of a demux12, cap_cmim squares: 50 fF on the first stage, 25 fF on the second | | the lane |
| cml2cmos | MCML to rail-to-rail, self-biased, EN | 0.26 static, 0.49 on a 1.25 GHz clock | benches/cml2cmos.sp |
| rx_retime | four CMOS flip-flops on CK625r_a, one for each converter | 0.19 with des4to8 | benches/des4to8.sp |
| des4to8 | static CMOS 1:2 with retiming onto one edge | | benches/des4to8.sp |
| clk_rx_in | AC-coupled clock input buffer | 0.95 | benches/clktree.sp |
| fclk_amp | forwarded-clock receiver | | benches/deskew.sp |
| deskew | 15 graded switched cap_cmim units on IB-starved stages, CML output level | | benches/deskew.sp |
| tx_itree | CML I tree to eight lanes and the divider, 16-unit stages | 2.51 | benches/clktree.sp |
| tx_qbranch | copy of one I-tree leaf path for the replica cell | 1.68 | benches/clktree.sp |
| tx_ck625tree | CML CK625 tree from QA to sixteen rank-1 cells, word tap | 2.96 | benches/muxtree.sp |
| rx_ck1250tree | CML CK1250r tree to eight lanes and the divider | | benches/clktree.sp |
| rx_ck625tree | CMOS CK625r trees from the far divider to sixteen cells, word tap on tree b | | benches/clktree.sp |

Currents are each block's own supply current at typ in the named bench (schematic). A sum of these
figures gave an estimate of 55.6 mA (26.7 pJ/bit) for one data lane and the whole clock path before
the replica and the final bias. The lane bench measures the whole (see Lane bench).

## Ports

Differential nets are NAME_P and NAME_N. EN, HALF, BAL, RST and the codes are CMOS levels. Every
current-mode block takes VBN from its die's bias block, or from its lane's lane_gate, just before VDD.

| block | ports |
|---|---|
| bias | IREF EN HALF VBN IB VDD VSS |
| lane_gate | VBNI EN VBN VDD VSS |
| mcml_latch | D_P D_N CK_P CK_N Q_P Q_N HALF VBN VDD VSS |
| mcml_ckbuf | A_P A_N Y_P Y_N HALF VBN VDD VSS |
| mcml_mux2 | D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N HALF VBN VDD VSS |
| mcml_div2 | CK_P CK_N QA_P QA_N QB_P QB_N RST HALF VBN VDD VSS |
| ser8to4 | D0 ... D7 CK CKB O0_P O0_N ... O3_P O3_N VDD VSS |
| cml_predrv | A_P A_N Y_P Y_N HALF BAL VBN VDD VSS |
| cml_driver | A_P A_N PAD_P PAD_N HALF VBN VDD VSS |
| pad_esd | PAD VDD VSS |
| rx_amp | IN_P IN_N OS0 ... OS5 Y_P Y_N HALF VBN VDD VSS |
| offset_dac | OS0 ... OS5 I_P I_N VBN VDD VSS |
| rx_replica | A_P A_N IB Y_P Y_N EN HALF VBN VDD VSS |
| demux12 | D_P D_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDD VSS |
| demux12_hold | QE_P QE_N QO_P QO_N VSS (parameter side) |
| cml2cmos | A_P A_N Y YB EN VDD VSS |
| rx_retime | D0 ... D3 CK CKB Q0 ... Q3 VDD VSS |
| des4to8 | A0 ... A3 CK CKB Q0 ... Q7 VDD VSS |
| clk_rx_in | IN_P IN_N Y_P Y_N VBN VDD VSS |
| fclk_amp | IN_P IN_N Y_P Y_N HALF VBN VDD VSS |
| deskew | A_P A_N DS0 ... DS3 IB Y_P Y_N EN VDD VSS |
| tx_itree, rx_ck1250tree | CK_P CK_N L0_P L0_N ... L7_P L7_N DIV_P DIV_N HALF VBN VDD VSS |
| tx_qbranch | CK_P CK_N REP_P REP_N HALF VBN VDD VSS |
| tx_ck625tree | CK_P CK_N L0A_P L0A_N L0B_P L0B_N ... L7B_P L7B_N DIV_P DIV_N HALF VBN VDD VSS |
| rx_ck625tree | QA_P QA_N QB_P QB_N LA0_P LA0_N ... LA7_N LB0_P ... LB7_N DIV_P DIV_N EN VDD VSS |

The plan gave every current-mode cell its own EN and HALF tail gating (about ten devices a cell).
Here the bias block gates and halves every tail of its die, and one switch a lane gates a lane, which
took about 540 MOS devices out of the lane bench.

## Logic

rtl/ holds the synthesisable SystemVerilog of the slice's two dies, near_top and far_top, with the
analog ports of slice_analog. Every lane's words are 16 bits, bit 0 sent first. The near die runs on
the host word clock (156.25 MHz), which is also its host bus clock, and crosses into ck312 in the
serialiser FIFO. The far die's registers and mode control run on its own host bus clock, and its lane
logic runs on fck312 with a word enable every other cycle. The far lane logic keeps its state while
fck312 is stopped, and its asynchronous reset is released at power-up before that clock first runs.

| port | near_top | far_top |
|---|---|---|
| clock and reset | host_clk (156.25 MHz host word clock, also its bus clock), host_rst_n | bus_clk (far host bus clock), bus_rst_n |
| host bus | bus_write, bus_address[5:0], bus_write_data[15:0], bus_read_data[15:0] | the same |
| words | tx_data[8][16] in, tx_ready out | rx_data[8][16] out, rx_valid[7:0] out |
| analog, controls | near_en, near_half, near_lane_en[7:0], bal[7:0], near_div_rst | far_en, far_half, far_lane_en[7:0], far_div_rst, offset_code[8][6], deskew_code[3:0] |
| analog, clocks and data | tx_word[8][8] out, ck312 in | fck312 in, rx_word[8][8] in, fclk_running in |

### Modes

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

### Training schedule

Both dies run the same schedule from the start of their own word clock. Each phase opens and closes
with a 16-word guard in which the far die takes no samples, so the far die may lag by up to 16 words.

| phase | words | near die sends | far die does |
|---|---|---|---|
| offset, even lanes | 600 | BAL on even lanes, PRBS15 on odd lanes | offset_cal on even lanes |
| offset, odd lanes | 600 | BAL on odd lanes, PRBS15 on even lanes | offset_cal on odd lanes |
| deskew | 3892 | PRBS7 on every lane | deskew_search over the lanes that calibrated |
| preamble | 48 | the preamble word 0x06B7 | word alignment, lanes not aligned at the end fail |
| data | | host words (or PRBS15, CONFIG bit 0) | words out with rx_valid |

A wake skips to an 8-word preamble. The forwarded clock has no BAL, so the far divider keeps running
through calibration.

offset_cal votes over 512 bits a step. Before every vote it holds the code at -31 or +31 for 4 words
and then at the code under test for 4 words, because the path after rx_amp keeps its last decision
within its hysteresis. It first tests each end of the range from the other end, which gives the
direction of the trim and fails the lane if the votes do not cross half. A six-step bisection from
below finds the lowest code that turns the lane to ones, one from above the highest code that turns
it to zeros, and the trim is the middle of the two, a half rounded to even.

deskew_search sets each lane's offset code to a threshold of 2 codes above and below the lane's own
trim and records for every lane which of the 16 deskew codes pass 8 PRBS7 words without error. A lane
with no passing code, or whose window misses the codes that most lanes pass, fails at the first
threshold. The threshold then moves outwards in steps of 3 codes, up to 31, while either side (above
or below) keeps a window shared by the remaining lanes, and each side is then refined one code at a
time above its highest window, up to its lowest threshold without one. The search also ends when
both shared windows hold at most 5 codes.

At full rate the code is the mean of the early ends of the two sides' highest windows, rounded down,
and a window that reaches code 0 counts with its middle. At half rate the mean of the two windows'
middles is taken (doc/notes/logic-deskew-flat-eye.md). A half-rate search that follows a trained
full-rate code ends on that code.

On this receiver the search does not find the eye. The offset DAC reaches 75 to 86 mV at the pad at
full rate (55 to 65 mV at half rate), and at those thresholds the latch-input eye is still wider than
the deskew range. Every code passes at every threshold on the model at all five corners, so the
search returns code 7 and only judges the lanes. The clock's place in the eye then rests on the
replica path's match at mid code. A range that reaches the eye's top would need rx_amp's gain to
fall by the same factor, which changes the eye that the search reads (doc/notes/deskew-coarse-range.md).

rx_gearbox compares all 16 offsets of a 32-bit window with the preamble at every word and takes a
slip after two matches at one offset in a row. Its realign flag is set by EN low, without a clock,
and only a found preamble clears it.

### Registers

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

### Logic bench

`make logic` runs the logic bench (tb/run.py) in Verilator on the model and its typical parameter file,
and the reset test. `--simulator icarus` runs the same bench in Icarus, and `--standin` swaps
the model for the testbench's stand-in (Icarus only). `make logic-lint` runs Verilator's lint (-Wall) on both tops, and `make logic-synth`
synthesises both with Yosys (read_slang) and fails on any latch.

The bench's cases each print PASS or MISS, and a miss stays in the list. The sign-off run holds the
two eye-shift cases in a bench of their own, logic_eye (`python -m tb.run --only
eye_shift_plus60,eye_shift_minus60`), and the other sixteen in the bench logic (`--skip` of the same
two). The results below are those of both benches in the sign-off run of commit 449cfe0, in
Verilator on the model with model/params/typ.txt.

| case | what it checks | result |
|---|---|---|
| cold_training | both code sets of all eight lanes with both neighbours switching | PASS |
| calibration_clock | the far word clock keeps running while the data lanes are balanced | PASS |
| register_refusal | reserved values and writes during training are refused and flagged | PASS |
| idle_wake | three wakes with codes kept, no retraining and no word error | PASS |
| half_speed | half-speed entry and exit with both code sets from start-up | PASS |
| neighbours_stop_start | neighbours stop and start their data, then are gated, with no error | PASS |
| random_mode_switches | twenty mode switches from a fixed seed | PASS |
| realign_random_phase | eight wakes with a new far divider phase each | PASS |
| word_order_every_slip | word order from each of the 16 initial slips | PASS |
| lane_switch_interlock | no lane switch closes while EN is high | PASS |
| failed_lane | a lane whose eye the model closes fails and is gated, the other seven carry data | PASS |
| offset_unreachable | a lane beyond the DAC's reach fails calibration, the others train | PASS |
| clock_held_off | the clock held off at start-up | PASS |
| eye_shift_plus60, eye_shift_minus60 | the eye centre displaced by 60 ps each way ends within one step of it | MISS, MISS |
| far_delay_20ns, 45ns, 70ns | far-die start delays | PASS |

In this run the main run trained deskew code 7 at both rates. eye_shift_plus60 and
eye_shift_minus60 also ended at code 7, with the centre at codes 3 and 13, and miss: every code passes
at every threshold that the offset DAC reaches (Training schedule); the row logic_eye_shift stands
in `signoff/pending`. idle_wake counted 27 word clocks from EN to error-free words, 18 or 19 of them
from the first word clock edge. offset_unreachable drew lane 0 at -124.9 mV, beyond 1.15 times the DAC's
reach of 77.3 mV, and passed: that lane failed calibration and the lanes well inside the reach trained. The reset test counts zero unknown outputs after reset.

### Implementation

`make logic-synth` maps both tops to the kit's standard cells (Yosys with read_slang, `synth
-flatten`, `dfflibmap` and `abc` on the slow Liberty, 1.08 V and 125 C). The stock flow maps with its
own speed script against the 3.2 ns clock and buffers as it goes, so it counts more cells from the
same RTL. Counts from `make logic-synth` at commit f3819ce and from the flow's synthesis
(doc/notes/logic-cell-count.md, doc/notes/flow-trial.md):

| die | cells | flip-flops | cells in the flow's mapping |
|---|---|---|---|
| near_top | 3,274 | 834 | 3,470 |
| far_top | 12,070 | 2,808 | 15,562 |

`make flow` takes each die through the stock OpenROAD flow on ihp-sg13g2 (flow/run.py, a config.mk and
an SDC for each die) at its slow and fast corners with a 5 % derate, and prints the route violations
and the worst setup and hold slack. near_top closes: 0 route violations, setup slack +0.675 ns at slow
and hold slack +0.114 ns at fast, in a core of 184,114 um2, for 17.3 CPU minutes on two cores (1,036
CPU s, 847 of them in the detailed router, on the RTL of commit 44d8fb0, before the sequential
search). far_top misses setup by 1.50 ns after placement at slow, from the offset
calibration's value to the offset_code outputs, and was not routed. The flow is therefore not yet
part of the sign-off run, and its rows stand in signoff/pending.

## Model

The model runs one tick a UI (400 ps, or 800 ps while near_half is 1). At each tick the near die
puts one symbol a lane on the line: +1 or -1 for the bit of the word captured at the last rising
ck312 (bit 0 first), 0 while the lane is balanced, gated or its die's bias has not settled. A stopped
divider leaves the last bit on the line, and the forwarded clock is parked at +1.

The far die decides each lane's bit two ticks later. The pad voltage of bit n is

v = sum over k of (h_k + dt h'_k) b(n+1-k) + (a_k + dt a'_k) l(n+1-k) + (c_k + dt c'_k) r(n+1-k)

where h, a and c are the victim's and the two neighbours' pulse responses sampled at the sampling
instant (cursor k = 0 is the precursor), h' and so on their slopes, dt a Gaussian jitter draw, and
l and r the symbols of lanes i-1 and i+1 (the clock pair for lanes 0 and 7, with pulse_clock). The
sampling instant against the eye centre at the pad is

far_clock_ps + deskew_ps[code] - deskew_ps[8] - far_data_ps + tx_clock_offset_ps, wrapped into one UI.

The front end stands for rx_amp and rx_replica, which limit and have hysteresis, so no small-signal
response is used for them. A comparator on rx_gain (v + offset + trim + noise) goes high when that
value rises past a band and low when it falls past minus the band: latch_sens_mv in a UI across which
the lane's bit changes, latch_hyst_mv in every other UI. Each change reaches the first demux12's latch
input front_delay_ps (less far_data_ps) later, from a table by the edge's sense and the run of equal
bits before it (one, two, three or more), measured by a block run at the corner. The sampler returns
the latch input's state at the far clock's instant, so the eye that training searches, the bathtub
and the margins are those of the latch input. The lane's offset is drawn once from offset_sigma_mv
at start.

| item | convention |
|---|---|
| pulse files | sample spu is the main cursor's centre, sample 0 one UI before it; one symbol is the driver's full differential level (half its peak-to-peak swing) |
| trim | added to the input: +dac_mv[code] for sign bit 0, -dac_mv[code] for sign bit 1, so a higher signed code gives more ones; dac_mv_half in half-speed mode |
| half rate | the _half pulses and far tables; the clock pair's half-rate pulse is made from pulse_clock as two 400 ps pulses at half swing |
| ck312 | rises when the word is captured; tx_word set by the logic after that edge goes out in the next word |
| rx_word | updated at the rising fck312 itself, before the edge, so a flip-flop on that edge takes the new word |
| far divider | starts div_start_ns (plus +far_delay_ns) after its bias has settled, the forwarded clock runs and far_div_rst is low, at a random word phase (0 to 7 UI) drawn at every start |
| bias | settles bias_settle_ns after EN rises and drops with EN |
| close_eye | +close_eye=LANE scales that lane's own pulse by 0.01 |

The model's plusargs:

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file, required |
| +seed=N | seed of offsets, jitter, noise and divider phases (default 1) |
| +close_eye=LANE | closes one lane's eye |
| +far_delay_ns=X | extra far divider start delay |
| +pad_dump=FILE, +pad_lane=N | writes lane N's pad waveform, 32 samples a UI, as "time_s volts" lines |

### Model bench

model/run.py is the `model` command bench. At its corner it runs the block runs of model/extract.py
on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which write the parameter file, and then two testbenches in
Verilator. model/tb_eye.sv sends the lane bench's pattern (PRBS7 on lane 3, PRBS15 on lanes 2 and 4)
and writes lane 3's pad waveform to eye/model_eye.txt, 32 samples a UI over three PRBS7 periods, for
the lane bench's comparison (model.run.model_eye returns the same waveform). model/tb_train.sv trains
both code sets from cold with the logic of both dies, wakes at full rate, switches to half rate and
back, and checks every word after each wake. A missing or garbled parameter file, a failed build, a
failed run or any miss in training stops the bench with a non-zero exit.

| figure | meaning |
|---|---|
| model_eye_height_mv, model_eye_width_ui | lane 3's pad eye, measured as the lane bench measures the transistor eye |
| bathtub_opening_ui | width of the bathtub at 1e-12 |
| jitter_rms_ps, noise_rms_mv, margin_loss_mv | the stated jitter and noise of the bathtub, and the residual offset (half the largest DAC step) plus the latch sensitivity referred to the pad, taken off every sample |
| sampling_phase_ui | the trained clock against the pad eye centre |
| early_margin_ui, late_margin_ui | how far the trained clock can move each way before 1e-12 at the latch input |
| latch_early_rise_ps and the other three | the smallest time from the clock edge back to the edge that starts the sampled bit (early) and on to the edge that ends it (late), for the bits of the rising and the falling crossing, at the trained code without jitter |
| centre_rise_ps, centre_fall_ps | each clock edge against its master's eye centre at the latch input, in the model |
| block_centre_rise_ps, block_centre_fall_ps | the same from the far path's block runs at the trained code |
| centre_half_rise_ps, centre_half_fall_ps | the same at half rate, at the trained half-rate code (rows centring_half_rise and centring_half_fall) |
| margin_ui | twice the smaller of the two |
| wake_full_word_clocks, wake_back_word_clocks | host word clocks (6.4 ns) from the mode write to the first word of an error-free run on every trained lane, at full rate |
| wake_half_word_clocks | the same at half rate, in half-rate word clocks (12.8 ns) |
| wake_word_clocks | the worst of the three |
| deskew_code, deskew_code_half, offset_code_N, offset_code_half_N | the codes found, signed |
| offset_before_trim_mv_N | the model's drawn input offset of lane N |
| train_cpu_s | CPU time of the training run, without its build |

The bathtub takes every bit of lane 3's pad waveform at each phase, shifted by Gaussian jitter, and
adds the Q function of its margin over the noise, averaged over the bits. It is an estimate: it
holds only the stated jitter and noise and one PRBS7 pattern.

At typ under `signoff sim signoff/spalatch.toml model --corner typ` on commit 0826f08 (schematic block
runs, model) the bench gave a pad eye of 526 mV and 0.95 UI, a bathtub opening of 0.83 UI at 1e-12 with 3 ps rms
jitter (stated, not simulated) and 0.33 mV rms noise (from .noise), a margin of 0.73 UI at the
trained code, and a wake of 28 word clocks. With the far replica path merged, the same bench gave
wakes of 28, 31, 29, 27 and 31 word clocks and margins of 0.70, 0.70, 0.75, 0.69 and 0.72 UI at typ,
slow, slow_cold, fast and fast_hot (slow, slow_cold and fast_hot on commit cabeea0 with the
lane-codes branch merged, typ and fast on that branch's base).

![bathtub at typ](plots/model_bathtub.png)

![training at typ](plots/model_training.png)

Both plots come from `python -m model.run --corner typ` and `make model-plots` (schematic block runs
at typ and the model with the logic, commit 63d8ab8, which trained deskew code 7 at both rates, a
margin of 0.71 UI and a wake of 28 word clocks). The training plot shows the offset codes (the
deskew search's thresholds of up to 31 codes among them, on the lane's own offset DAC) and the deskew
code while both code sets are trained, then the wake and the mode switches.

The `wake` command bench (model/wake.py) runs model/tb_train.sv at typ alone, on model/params/typ.txt
with both dies' bias settling taken from a fresh bias block run on $SIGNOFF_NETLIST, for the row
wake_typ and the fault bias_hold_cap. Under `signoff sim signoff/spalatch.toml wake --corner typ` on
commit 6e6390d (extracted 2:1 cell, every other block on its schematic) it gave 28 word clocks with
28.9 and 24.1 ns of near and far settling, and 43 word clocks with 118.7 and 116.3 ns when the
hold-capacitor fault's patch was applied to a copy.

### Budget

model/budget.py sums the same parameters as worst-case terms at 1e-12. At typ, on
model/params/typ.txt:

| term | full rate | half rate |
|---|---|---|
| main cursor at the pad, mV | 288.5 | 146.8 |
| ISI, mV | 4.9 | 3.2 |
| crosstalk, both neighbours, mV | 7.1 | 1.1 |
| residual offset after trim, mV | 1.3 | 1.3 |
| sampler sensitivity referred to the pad, mV | 31.2 | 31.2 |
| noise at 1e-12, mV | 2.3 | 2.3 |
| jitter at 1e-12, UI | 0.053 | 0.026 |
| eye height left, mV | 483 | 216 |
| eye width left, UI | 0.83 | 0.89 |

The sampler sensitivity is taken at the replica's output, where its CMOS deskew copy needs about
72 mV to switch at typ (31 mV referred to the pad).

## Lane bench

benches/lane.sp holds one data lane and both dies' clock paths on transistors: both bias blocks, the
data lane's lane_gate on each die, the clock inputs, the I, Q-branch, CK625, CK1250r and CK625r trees
loaded by the clock inputs of seven more lanes (their input pair, tail units and gate filter), the
replica clock lane, the channel with both aggressor pairs switching PRBS15 from CML-like sources
(50 ohm legs, raised-cosine edges), the far die's full data lane with its rx_replica and rx_retime,
and no behavioural stand-in. Eight kit flip-flops (sg13g2_dfrbp_1) launch the words on the near die's
312.5 MHz word clock, and kit inverters load des4to8's outputs and the far word clock with the pins of
the eight word-register flip-flops.

lane/run.py runs it at the corner of the sign-off run. It first makes the block runs of
model/extract.py, runs the model with the logic of both dies, and takes the trained deskew code and
lane 3's offset code (the model's lane 3 has both neighbours sending, as the deck's lane has). After
the transistor run it measures the model's pad eye for the same PRBS7 exactly as the transistor eye
and prints their differences. The deck starts from its operating point,
found by ngspice's transient operating point with the clocks parked at their common mode and both
dividers held in reset, so the bias blocks are settled at t = 0. RST is released at 3.1 ns, the word
clock first rises at 8.8 ns, and 32 words (256 bits) are compared from the first full word. Register
bit k is read as serial bit k of its word, and only the PRBS7 alignment is searched. The
eye is measured at the RX pad against the sent bits, and the energy counts the four supplies of the
data lane and the clock path (bias blocks included) over the compared window. The deck runs on
KLU with ngspice's default tolerances except a truncation tolerance of 14 and a relative tolerance
of 2e-3, twice the defaults (note "Lane deck: CPU of the transistor run"). The bench's CPU minutes
below ran beside the sign-off run's other benches on the same eight-core machine.

At slow the bench goes on to run the deck in half-speed mode (`--half-at slow`): HALF high on both
dies, I and Q at 625 MHz with Q 400 ps late, the neighbours at 800 ps a bit with half their swing, as
their drivers' halved tails give, one word every 6.4 ns and 16 words (128 bits) compared, on the
half-rate codes of the same training (deskew 7, offset +2 at slow). In the run below it counted no
error in 128 bits, and the retiming flip-flops, des4to8 and the word register kept 678 ps of setup
and 650 ps of hold. These are sign-off rows at slow (lane_half_*), and benches/des4to8_half.sp holds
the far deserialiser at half rate at every corner.

| figure (lane bench, sign-off run of commit 449cfe0, five corners, extracted 2:1 cell) | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) |
| eye height at the RX pad, mV | 535.6 | 536.3 | 521.1 | 516.3 | 569.8 |
| eye width at the RX pad, UI | 0.958 | 0.897 | 0.963 | 0.968 | 0.932 |
| model against transistors, height / width, % | 2.4 / 0.5 | 0.4 / 4.5 | 2.4 / 0.8 | 1.6 / 0.8 | 1.9 / 1.6 |
| energy, pJ/bit | 25.96 | 17.40 | 25.64 | 38.20 | 26.83 |
| deskew code, offset code | 7, +2 | 7, +2 | 7, +1 | 7, +0 | 7, +0 |
| eye width at the latch input, ps | 359 | 284 | 349 | 378 | 337 |
| rising / falling clock edge against its eye centre at the latch input, ps | +37.5 / +32.2 | +25.1 / +12.9 | +20.5 / +17.3 | +37.4 / +38.7 | +43.3 / +39.8 |
| early / late margin of the rising edge, transistors, ps | 216 / 143 | 167 / 117 | 195 / 154 | 227 / 153 | 211 / 126 |
| the same, model, ps | 206 / 161 | 164 / 167 | 188 / 167 | 220 / 162 | 211 / 158 |
| early / late margin of the falling edge, transistors, ps | 215 / 152 | 167 / 141 | 195 / 160 | 227 / 151 | 216 / 138 |
| the same, model, ps | 205 / 165 | 165 / 170 | 186 / 168 | 219 / 164 | 210 / 161 |
| worst margin difference, % of the latch-input eye width | 5.0 | 17.5 | 3.9 | 3.4 | 9.6 |
| lane bench CPU minutes (block runs, model and deck; at slow both decks) | 11.6 | 19.5 | 11.6 | 12.2 | 11.6 |

Far register bit k is read as serial bit k. Every column ran on the codes that the logic trained on
the model at the same corner. The model's margins are those of the same training. The latch-input
figures read rx_replica's output (the first demux12's input pair) against the demux12's own internal
clock: its rising crossing samples the bits of the even master and its falling crossing those of the
odd one. Every deskew code passes at every threshold that the offset DAC reaches, so the search
returns code 7 at every corner (Training schedule), and the clock's place rests on the replica path's match
at mid code: it samples 13 to 43 ps late. The rising edge's centring row misses at every corner, by
0.5 ps at slow_cold and by up to 23.3 ps at fast_hot, and the falling edge's at typ, fast and
fast_hot (doc/notes/deskew-coarse-range.md).

![RX pad eye at slow](plots/rx_eye_slow.png)

## Idle

`python -m lane.run --idle` runs the lane deck for 4 ns with EN low on both dies and the input clocks
running, once after an operating point ramped over 200 ns and once after one ramped over 50 ns, and
reports the larger power and the spread between the two. At fast_hot it drew 0.323 mW after the
larger of the two, 0.24 % apart, in the sign-off run of commit 591dd4c (schematic). Each lane's VBN branch is held at VSS in idle by lane_gate's
pull-down, whose inverter runs from VDD, so no node floats in idle and the two ramps agree
(doc/notes/lane_gate-idle-drive.md).

## Block bench figures

| figure | bench | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| bias settling after EN, near die full / half, ns | benches/bias.sp | 14.0 / 17.5 | 17.1 / 26.4 | 14.8 / 14.9 | 12.5 / 13.7 | 28.1 / 26.9 |
| bias settling after EN, far die full / half, ns (commit 203e687) | benches/bias.sp | 13.2 / 13.9 | 17.1 / 19.5 | 12.6 / 12.9 | 10.5 / 11.4 | 24.9 / 20.2 |
| rank 1 to rank 2 setup / hold at rank 2's latches, ps | benches/muxtree.sp | 483 / 310 | 376 / 411 | 494 / 296 | 564 / 233 | 463 / 326 |
| ser8to4 to rank 1 setup / hold, ps | benches/ser8to4.sp | 1077 / 506 | 858 / 716 | 871 / 699 | 1221 / 371 | 1204 / 387 |
| second-stage demux12 setup / hold, worst cell, ps (commit 203e687) | benches/demux.sp | 448 / 323 | 610 / 128 | 556 / 208 | 335 / 449 | 391 / 378 |
| des4to8 input setup / hold against its sampling window, full / half rate, ps (commit 5045265) | benches/des4to8.sp, des4to8_half.sp | 330 / 262, 731 / 661 | 303 / 223, 705 / 621 | 303 / 211, 706 / 609 | 347 / 311, 752 / 708 | 348 / 318, 747 / 719 |
| driver swing at the pad, settled levels / peak to peak, mVppd | benches/driver.sp | | 556 / 577 | | | |
| VBN dip at BAL release, mV | benches/driver.sp | 0.35 to 0.63 over the corners | | | | |
| offset trim range each way, mV (sign-off run of commit 449cfe0) | benches/rxoffset.sp | 77.4 | 77.5 | 74.7 | 81.3 | 85.7 |
| latch tail current at the clock crossing, share of settled | benches/latch_tail.sp | 0.945 | 0.955 | 0.915 | 0.943 | 0.960 |
| clock tree skew / slew, worst tree, ps | benches/clktree.sp | 1.4 / 201 | 2.0 / 274 | 1.7 / 191 | 1.0 / 150 | 1.4 / 219 |

All are schematic runs of the named bench. The sign-off rows for the retiming boundaries are measured
in the lane instead (README). benches/rxoffset.sp holds rx_amp with offset_dac and no rx_replica. In
the sign-off run of commit 449cfe0 its 30 fixed-seed mismatch samples at typ gave rx_amp an input
offset of at most 7.17 mV before trim and left at most 1.96 mV after it. On the chip the trim cancels
the offset of the whole path to the first demux12's latches, to which rx_replica's own offset,
referred to the pad, adds; that offset is not in these figures. The divider latches have twice the hold pair,
so they divide at every corner at both rates when clocked from the trees' taps
(doc/notes/mcml_div2-fast-hot.md).

## Resistor current

The kit rates rsil at 2 mA for each um of drawn width. Every rsil of the lane must stay within that
at the fast corner, where the bias sets the largest unit current (about 80 uA a unit against 50 uA at
typ), counting the peak current of a switched leg. A CML load carries its whole tail for half of each
period, and a common-mode resistor carries a whole tail. Gate-filter resistors carry no DC.

`make rsil-table` runs tools/rsil_current.py, which puts a 0 V source in series with every rsil of
the lane deck (benches/lane.sp with cells/ and the other lanes' clock loads) and runs the deck twice
at fast, at full rate and with HALF high on both dies on the same input clocks, each for 24 ns after
the operating point. HALF = 1 opens the bypasses, so a segment resistor then carries its leg's whole
current, which is half the full-rate tail. The deskew code is 8 and the offset code 0, because
neither moves an rsil current. Data reach the near die's mux tree at about 14 ns, and by 24 ns every
data leg has carried its tail both ways except one 4-unit latch of a second-stage demux12 (xdemux2a's
even slave), whose row is set by the 8-unit latches. The replica 2:1 cell's latches hold one state by
design, and the divider latches carry their largest current while RST holds them (1.5 times a latch
tail on top of their own).

Each row is one rsil line of a cell, with the largest peak over its placements and the placement
where it occurs. The width is the drawn width that the flattened deck gives the device. A row is
over when its peak exceeds the rating.

| cell | instance | width, um | placements | worst placement | full rate at fast, mA | HALF = 1 at fast, mA | rating, mA | use, % | result |
|---|---|---|---|---|---|---|---|---|---|
| bias | xsx | 0.5 | 2 | xbias_n.xsx | 0.001 | 0.073 | 1.00 | 7 | pass |
| bias | xs1 | 0.5 | 2 | xbias_n.xs1 | 0.146 | 0.098 | 1.00 | 15 | pass |
| bias | xs2 | 0.5 | 2 | xbias_n.xs2 | 0.146 | 0.074 | 1.00 | 15 | pass |
| bias | xs3 | 0.5 | 2 | xbias_n.xs3 | 0.146 | 0.074 | 1.00 | 15 | pass |
| bias | xs4a | 0.5 | 2 | xbias_n.xs4a | 0.146 | 0.079 | 1.00 | 15 | pass |
| bias | xsya | 0.5 | 2 | xbias_f.xsya | 0.054 | 0.088 | 1.00 | 9 | pass |
| bias | xs4b | 0.5 | 2 | xbias_n.xs4b | 0.146 | 0.089 | 1.00 | 15 | pass |
| bias | xsyb | 0.5 | 2 | xbias_n.xsyb | 0.075 | 0.087 | 1.00 | 9 | pass |
| bias | xrz | 8 | 2 | xbias_f.xrz | 0.039 | 0.141 | 16.00 | 1 | pass |
| clk_rx_in | xrg | 0.5 | 2 | xckin_i.xrg | 0.007 | 0.008 | 1.00 | 1 | pass |
| clk_rx_in | xbiasp | 0.5 | 2 | xckin_q.xbiasp | 0.196 | 0.203 | 1.00 | 20 | pass |
| clk_rx_in | xbiasn | 0.5 | 2 | xckin_q.xbiasn | 0.200 | 0.199 | 1.00 | 20 | pass |
| clk_rx_in | xcmload | 0.5 | 2 | xckin_q.xcmload | 0.175 | 0.096 | 1.00 | 17 | pass |
| clk_rx_in | xload1p | 0.5 | 2 | xckin_q.xload1p | 0.607 | 0.343 | 1.00 | 61 | pass |
| clk_rx_in | xload1n | 0.5 | 2 | xckin_i.xload1n | 0.606 | 0.343 | 1.00 | 61 | pass |
| clk_rx_in | xload2p | 0.5 | 2 | xckin_i.xload2p | 0.614 | 0.310 | 1.00 | 61 | pass |
| clk_rx_in | xload2n | 0.5 | 2 | xckin_q.xload2n | 0.615 | 0.311 | 1.00 | 62 | pass |
| tx_itree | xrg | 0.5 | 1 | xitree.xrg | 0.011 | 0.009 | 1.00 | 1 | pass |
| tx_itree/itree_stage | xsegp | 0.5 | 3 | xitree.xleft.xsegp | 0.133 | 0.605 | 1.00 | 60 | pass |
| tx_itree/itree_stage | xsegn | 0.5 | 3 | xitree.xroot.xsegn | 0.130 | 0.557 | 1.00 | 56 | pass |
| tx_itree/itree_stage | xloadp | 0.8 | 3 | xitree.xroot.xloadp | 1.275 | 0.605 | 1.60 | 80 | pass |
| tx_itree/itree_stage | xloadn | 0.8 | 3 | xitree.xroot.xloadn | 1.252 | 0.559 | 1.60 | 78 | pass |
| mcml_ckbuf | xrcs1 | 0.5 | 9 | xrank1b.xckbuf.xrcs1 | 0.246 | 0.623 | 1.00 | 62 | pass |
| mcml_ckbuf | xrcs2 | 0.5 | 9 | xrank1b.xckbuf.xrcs2 | 0.246 | 0.623 | 1.00 | 62 | pass |
| mcml_ckbuf | xrcm1 | 1 | 9 | xrank1b.xckbuf.xrcm1 | 1.254 | 0.624 | 2.00 | 63 | pass |
| mcml_ckbuf | xrcm2 | 1 | 9 | xrank1b.xckbuf.xrcm2 | 1.254 | 0.624 | 2.00 | 63 | pass |
| mcml_ckbuf | xrsp1 | 0.5 | 9 | xreplica.xckbuf.xrsp1 | 0.231 | 0.623 | 1.00 | 62 | pass |
| mcml_ckbuf | xrsp2 | 0.5 | 9 | xreplica.xckbuf.xrsp2 | 0.231 | 0.623 | 1.00 | 62 | pass |
| mcml_ckbuf | xrsn1 | 0.5 | 9 | xrank2.xckbuf.xrsn1 | 0.237 | 0.624 | 1.00 | 62 | pass |
| mcml_ckbuf | xrsn2 | 0.5 | 9 | xrank2.xckbuf.xrsn2 | 0.238 | 0.624 | 1.00 | 62 | pass |
| mcml_ckbuf | xrmp1 | 1 | 9 | xreplica.xckbuf.xrmp1 | 1.233 | 0.623 | 2.00 | 62 | pass |
| mcml_ckbuf | xrmp2 | 1 | 9 | xreplica.xckbuf.xrmp2 | 1.233 | 0.623 | 2.00 | 62 | pass |
| mcml_ckbuf | xrmp3 | 1 | 9 | xreplica.xckbuf.xrmp3 | 1.233 | 0.623 | 2.00 | 62 | pass |
| mcml_ckbuf | xrmn1 | 1 | 9 | xrank1a.xckbuf.xrmn1 | 1.265 | 0.624 | 2.00 | 63 | pass |
| mcml_ckbuf | xrmn2 | 1 | 9 | xrank1a.xckbuf.xrmn2 | 1.265 | 0.624 | 2.00 | 63 | pass |
| mcml_ckbuf | xrmn3 | 1 | 9 | xrank1a.xckbuf.xrmn3 | 1.266 | 0.624 | 2.00 | 63 | pass |
| mcml_ckbuf | xrg1 | 0.5 | 9 | xdemux2a.xckbuf.xrg1 | 0.018 | 0.013 | 1.00 | 2 | pass |
| mcml_ckbuf | xrg2 | 0.5 | 9 | xdemux2a.xckbuf.xrg2 | 0.018 | 0.013 | 1.00 | 2 | pass |
| mcml_ckbuf | xrg3 | 0.5 | 9 | xdemux2a.xckbuf.xrg3 | 0.018 | 0.013 | 1.00 | 2 | pass |
| mcml_ckbuf | xrg4 | 0.5 | 9 | xdemux2a.xckbuf.xrg4 | 0.019 | 0.013 | 1.00 | 2 | pass |
| mcml_div2/divider_latch | xrsp | 0.5 | 4 | xdiv_f.xlb.xrsp | 0.097 | 0.599 | 1.00 | 60 | pass |
| mcml_div2/divider_latch | xrsn | 0.5 | 4 | xdiv_f.xla.xrsn | 0.052 | 0.311 | 1.00 | 31 | pass |
| mcml_div2/divider_latch | xrmp | 0.7 | 4 | xdiv_n.xlb.xrmp | 1.143 | 0.607 | 1.40 | 82 | pass |
| mcml_div2/divider_latch | xrmn | 0.7 | 4 | xdiv_n.xla.xrmn | 0.629 | 0.319 | 1.40 | 45 | pass |
| mcml_div2/divider_latch | xrg | 0.5 | 4 | xdiv_n.xlb.xrg | 0.012 | 0.010 | 1.00 | 1 | pass |
| mcml_div2 | xrg | 0.5 | 2 | xdiv_n.xrg | 0.050 | 0.048 | 1.00 | 5 | pass |
| tx_ck625tree | xrg | 0.5 | 1 | xc625.xrg | 0.015 | 0.014 | 1.00 | 1 | pass |
| tx_ck625tree/ck625_stage | xsegp | 0.5 | 3 | xc625.xleft.xsegp | 0.162 | 0.741 | 1.00 | 74 | pass |
| tx_ck625tree/ck625_stage | xsegn | 0.5 | 3 | xc625.xleft.xsegn | 0.167 | 0.796 | 1.00 | 80 | pass |
| tx_ck625tree/ck625_stage | xloadp | 0.8 | 1 | xc625.xroot.xloadp | 1.251 | 0.617 | 1.60 | 78 | pass |
| tx_ck625tree/ck625_stage | xloadn | 0.8 | 1 | xc625.xroot.xloadn | 1.296 | 0.640 | 1.60 | 81 | pass |
| tx_ck625tree/ck625_stage | xloadp | 1 | 2 | xc625.xleft.xloadp | 1.561 | 0.741 | 2.00 | 78 | pass |
| tx_ck625tree/ck625_stage | xloadn | 1 | 2 | xc625.xleft.xloadn | 1.605 | 0.796 | 2.00 | 80 | pass |
| ckload | xrg | 0.5 | 42 | xle1.xb.xrg | 0.021 | 0.016 | 1.00 | 2 | pass |
| mcml_latch | xrsp1 | 0.5 | 24 | xrank1a.xl1.xrsp1 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsp2 | 0.5 | 24 | xrank1a.xl1.xrsp2 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsp3 | 0.5 | 24 | xrank1a.xl1.xrsp3 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsp4 | 0.5 | 24 | xrank1a.xl1.xrsp4 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsp5 | 0.5 | 24 | xrank1a.xl1.xrsp5 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsp6 | 0.5 | 24 | xrank1a.xl2m.xrsp6 | 0.057 | 0.360 | 1.00 | 36 | pass |
| mcml_latch | xrsn1 | 0.5 | 24 | xrank1b.xl1.xrsn1 | 0.057 | 0.357 | 1.00 | 36 | pass |
| mcml_latch | xrsn2 | 0.5 | 24 | xrank1b.xl1.xrsn2 | 0.057 | 0.357 | 1.00 | 36 | pass |
| mcml_latch | xrsn3 | 0.5 | 24 | xrank1b.xl1.xrsn3 | 0.057 | 0.358 | 1.00 | 36 | pass |
| mcml_latch | xrsn4 | 0.5 | 24 | xrank1b.xl1.xrsn4 | 0.057 | 0.358 | 1.00 | 36 | pass |
| mcml_latch | xrsn5 | 0.5 | 24 | xrank1b.xl1.xrsn5 | 0.057 | 0.358 | 1.00 | 36 | pass |
| mcml_latch | xrsn6 | 0.5 | 24 | xrank1b.xl1.xrsn6 | 0.057 | 0.359 | 1.00 | 36 | pass |
| mcml_latch | xrmp1 | 0.5 | 24 | xrank1a.xl1.xrmp1 | 0.698 | 0.368 | 1.00 | 70 | pass |
| mcml_latch | xrmp2 | 0.5 | 24 | xrank1a.xl1.xrmp2 | 0.698 | 0.369 | 1.00 | 70 | pass |
| mcml_latch | xrmp3 | 0.5 | 24 | xrank1a.xl1.xrmp3 | 0.698 | 0.371 | 1.00 | 70 | pass |
| mcml_latch | xrmp4 | 0.5 | 24 | xrank1b.xl1.xrmp4 | 0.699 | 0.374 | 1.00 | 70 | pass |
| mcml_latch | xrmp5 | 0.5 | 24 | xrank1b.xl1.xrmp5 | 0.700 | 0.377 | 1.00 | 70 | pass |
| mcml_latch | xrmn1 | 0.5 | 24 | xrank1b.xl1.xrmn1 | 0.700 | 0.364 | 1.00 | 70 | pass |
| mcml_latch | xrmn2 | 0.5 | 24 | xrank1b.xl1.xrmn2 | 0.700 | 0.367 | 1.00 | 70 | pass |
| mcml_latch | xrmn3 | 0.5 | 24 | xrank1b.xl1.xrmn3 | 0.700 | 0.370 | 1.00 | 70 | pass |
| mcml_latch | xrmn4 | 0.5 | 24 | xrank1b.xl1.xrmn4 | 0.700 | 0.373 | 1.00 | 70 | pass |
| mcml_latch | xrmn5 | 0.5 | 24 | xrank1a.xl1.xrmn5 | 0.702 | 0.377 | 1.00 | 70 | pass |
| mcml_latch | xrg1 | 0.5 | 24 | xdemux2b.xmaster_e.xrg1 | 0.006 | 0.006 | 1.00 | 1 | pass |
| mcml_latch | xrg2 | 0.5 | 24 | xdemux2b.xmaster_e.xrg2 | 0.006 | 0.006 | 1.00 | 1 | pass |
| mcml_latch | xrg3 | 0.5 | 24 | xdemux2b.xmaster_e.xrg3 | 0.006 | 0.006 | 1.00 | 1 | pass |
| mcml_latch | xrg4 | 0.5 | 24 | xdemux2b.xmaster_e.xrg4 | 0.006 | 0.006 | 1.00 | 1 | pass |
| mcml_mux2 | xrsp1 | 0.5 | 4 | xrank1a.xrsp1 | 0.075 | 0.479 | 1.00 | 48 | pass |
| mcml_mux2 | xrsp2 | 0.5 | 4 | xrank1a.xrsp2 | 0.075 | 0.479 | 1.00 | 48 | pass |
| mcml_mux2 | xrsp3 | 0.5 | 4 | xrank1a.xrsp3 | 0.075 | 0.479 | 1.00 | 48 | pass |
| mcml_mux2 | xrsp4 | 0.5 | 4 | xrank1a.xrsp4 | 0.075 | 0.479 | 1.00 | 48 | pass |
| mcml_mux2 | xrsn1 | 0.5 | 4 | xrank2.xrsn1 | 0.074 | 0.465 | 1.00 | 46 | pass |
| mcml_mux2 | xrsn2 | 0.5 | 4 | xrank2.xrsn2 | 0.074 | 0.465 | 1.00 | 46 | pass |
| mcml_mux2 | xrsn3 | 0.5 | 4 | xrank2.xrsn3 | 0.074 | 0.465 | 1.00 | 46 | pass |
| mcml_mux2 | xrsn4 | 0.5 | 4 | xrank2.xrsn4 | 0.074 | 0.465 | 1.00 | 46 | pass |
| mcml_mux2 | xrmp1 | 0.5 | 4 | xrank1a.xrmp1 | 0.941 | 0.480 | 1.00 | 94 | pass |
| mcml_mux2 | xrmp2 | 0.5 | 4 | xrank1a.xrmp2 | 0.941 | 0.480 | 1.00 | 94 | pass |
| mcml_mux2 | xrmp3 | 0.5 | 4 | xrank1a.xrmp3 | 0.941 | 0.481 | 1.00 | 94 | pass |
| mcml_mux2 | xrmn1 | 0.5 | 4 | xrank1b.xrmn1 | 0.929 | 0.465 | 1.00 | 93 | pass |
| mcml_mux2 | xrmn2 | 0.5 | 4 | xrank1b.xrmn2 | 0.929 | 0.465 | 1.00 | 93 | pass |
| mcml_mux2 | xrmn3 | 0.5 | 4 | xrank1b.xrmn3 | 0.929 | 0.465 | 1.00 | 93 | pass |
| mcml_mux2 | xrg1 | 0.5 | 4 | xrank2.xrg1 | 0.005 | 0.006 | 1.00 | 1 | pass |
| mcml_mux2 | xrg2 | 0.5 | 4 | xrank2.xrg2 | 0.005 | 0.006 | 1.00 | 1 | pass |
| mcml_mux2 | xrg3 | 0.5 | 4 | xrank2.xrg3 | 0.005 | 0.006 | 1.00 | 1 | pass |
| mcml_mux2 | xrg4 | 0.5 | 4 | xrank2.xrg4 | 0.005 | 0.006 | 1.00 | 1 | pass |
| cml_predrv | xrtp | 2 | 2 | xpredrv.xrtp | 0.267 | 0.981 | 4.00 | 25 | pass |
| cml_predrv | xrtn | 2 | 2 | xpredrv.xrtn | 0.263 | 0.911 | 4.00 | 23 | pass |
| cml_predrv | xrbp | 2 | 2 | xpredrv_c.xrbp | 1.853 | 0.947 | 4.00 | 46 | pass |
| cml_predrv | xrbn | 2 | 2 | xpredrv_c.xrbn | 1.827 | 0.912 | 4.00 | 46 | pass |
| cml_predrv | xrg | 0.5 | 2 | xpredrv.xrg | 0.006 | 0.008 | 1.00 | 1 | pass |
| cml_driver | xrp | 10 | 2 | xdriver_c.xrp | 8.342 | 4.471 | 20.00 | 42 | pass |
| cml_driver | xrn | 10 | 2 | xdriver_c.xrn | 8.276 | 4.336 | 20.00 | 41 | pass |
| cml_driver | xrg | 1 | 2 | xdriver.xrg | 0.033 | 0.035 | 2.00 | 2 | pass |
| tx_qbranch | xrg | 0.5 | 1 | xqbranch.xrg | 0.009 | 0.008 | 1.00 | 1 | pass |
| tx_qbranch/qbranch_stage | xsegp | 0.5 | 2 | xqbranch.xroot.xsegp | 0.129 | 0.556 | 1.00 | 56 | pass |
| tx_qbranch/qbranch_stage | xsegn | 0.5 | 2 | xqbranch.xbranch.xsegn | 0.132 | 0.606 | 1.00 | 61 | pass |
| tx_qbranch/qbranch_stage | xloadp | 0.8 | 2 | xqbranch.xroot.xloadp | 1.243 | 0.558 | 1.60 | 78 | pass |
| tx_qbranch/qbranch_stage | xloadn | 0.8 | 2 | xqbranch.xbranch.xloadn | 1.265 | 0.607 | 1.60 | 79 | pass |
| fclk_amp | xrg | 0.5 | 1 | xfclk.xrg | 0.005 | 0.008 | 1.00 | 1 | pass |
| fclk_amp | xrs1p | 1 | 1 | xfclk.xrs1p | 0.160 | 0.793 | 2.00 | 40 | pass |
| fclk_amp | xrs1n | 1 | 1 | xfclk.xrs1n | 0.158 | 0.785 | 2.00 | 39 | pass |
| fclk_amp | xrl1p | 1 | 1 | xfclk.xrl1p | 1.799 | 0.793 | 2.00 | 90 | pass |
| fclk_amp | xrl1n | 1 | 1 | xfclk.xrl1n | 1.782 | 0.786 | 2.00 | 89 | pass |
| rx_ck1250tree | xrg | 0.5 | 1 | xrtree.xrg | 0.016 | 0.015 | 1.00 | 2 | pass |
| rx_ck1250tree/rtree_stage | xsegp | 0.5 | 3 | xrtree.xroot.xsegp | 0.158 | 0.775 | 1.00 | 78 | pass |
| rx_ck1250tree/rtree_stage | xsegn | 0.5 | 3 | xrtree.xleft.xsegn | 0.158 | 0.760 | 1.00 | 76 | pass |
| rx_ck1250tree/rtree_stage | xloadp1 | 0.8 | 3 | xrtree.xroot.xloadp1 | 1.523 | 0.761 | 1.60 | 95 | pass |
| rx_ck1250tree/rtree_stage | xloadp2 | 0.8 | 3 | xrtree.xroot.xloadp2 | 1.524 | 0.756 | 1.60 | 95 | pass |
| rx_ck1250tree/rtree_stage | xloadp3 | 0.8 | 3 | xrtree.xroot.xloadp3 | 1.524 | 0.756 | 1.60 | 95 | pass |
| rx_ck1250tree/rtree_stage | xloadn1 | 0.8 | 3 | xrtree.xroot.xloadn1 | 1.523 | 0.760 | 1.60 | 95 | pass |
| rx_ck1250tree/rtree_stage | xloadn2 | 0.8 | 3 | xrtree.xroot.xloadn2 | 1.523 | 0.760 | 1.60 | 95 | pass |
| rx_ck1250tree/rtree_stage | xloadn3 | 0.8 | 3 | xrtree.xroot.xloadn3 | 1.523 | 0.760 | 1.60 | 95 | pass |
| rx_amp | xrvb | 0.5 | 1 | xrxamp.xrvb | 0.005 | 0.006 | 1.00 | 1 | pass |
| rx_amp | xrp | 0.9 | 1 | xrxamp.xrp | 1.447 | 0.671 | 1.80 | 80 | pass |
| rx_amp | xrn | 0.9 | 1 | xrxamp.xrn | 1.416 | 0.624 | 1.80 | 79 | pass |
| rx_amp | xrsegp | 0.5 | 1 | xrxamp.xrsegp | 0.063 | 0.660 | 1.00 | 66 | pass |
| rx_amp | xrsegn | 0.5 | 1 | xrxamp.xrsegn | 0.062 | 0.619 | 1.00 | 62 | pass |
| rx_replica | xrg | 0.5 | 1 | xfarrep.xrg | 0.012 | 0.010 | 1.00 | 1 | pass |
| rx_replica/rep_stage | xsegp | 0.5 | 3 | xfarrep.xbuf.xsegp | 0.061 | 0.233 | 1.00 | 23 | pass |
| rx_replica/rep_stage | xsegn | 0.5 | 3 | xfarrep.xbuf.xsegn | 0.061 | 0.253 | 1.00 | 25 | pass |
| rx_replica/rep_stage | xloadp | 0.5 | 3 | xfarrep.xbuf.xloadp | 0.463 | 0.233 | 1.00 | 46 | pass |
| rx_replica/rep_stage | xloadn | 0.5 | 3 | xfarrep.xbuf.xloadn | 0.462 | 0.247 | 1.00 | 46 | pass |

The table comes from `make rsil-table` on the cells of commit bacf3d7 (schematic cells, the 2:1
cell's hierarchy as drawn), which took 600 CPU s in two ngspice runs. No placement is over its
rating, and the largest use is 95 % in rx_ck1250tree's loads, which carry 1.52 mA in 0.8 um,
written as three segments in series (note "rx_ck1250tree: loads at the rsil rating, and the deskew
step"). The clock trees', rx_amp's, the divider latches' and mcml_ckbuf's loads are widened to their
rating at the same resistance (the notes "rsil loads over the kit's current rating at fast" and
"mcml_ckbuf: rsil current density"). The 2:1 cell's selector loads run at 94 % of their
rating.

## The drawn 2:1 cell

mcml_mux2, with its local clock buffer, is drawn by layout/mux2.py (klayout.db with the kit's PCells,
`make layout`). It is 112.20 um by 59.70 um (6698 um2). Five blocks stand side by side: the D1
master latch, the selector, the clock buffer, the D2 slave and the D2 master, so the buffer's two
outputs reach the four clock pairs along a spine that is symmetric about the buffer. Each block has
its tail as one array with a dummy finger at each end, its clock pair, its data pairs, a band of
rsil segments with the gate filter's cap_cmim above it, and the HALF bypass devices, between a VSS
strap at the bottom and a VDD strap at the top. Every differential pair is drawn as A B B A, and the
two sides of every load are interleaved segment by segment.

![mcml_mux2 as drawn](plots/mcml_mux2_layout.png)

| port | layer | edge |
|---|---|---|
| VDD, VSS | Metal2 | top, bottom strap |
| HALF, VBN, D1_P, D1_N | Metal4 | left |
| D2_P, D2_N | Metal4 | right |
| CK_P, CK_N | Metal3 | bottom, under the buffer |
| Y_P, Y_N | Metal3 | bottom, under the selector |

signoff/mcml_mux2.toml holds the cell to the kit's DRC deck, an LVS match and the cell_prbs row on
its extraction (capacitance only, 744.7 fF of wiring in all). The simulated netlist is Magic's
extraction with the parallel fingers of each device merged into one instance (`make layout`,
tools/merge_fingers.py), which cuts the cell from 236 MOS to 43. Coupling capacitors under 0.1 fF
go to VSS at both of their nets (15.4 fF of the 744.7 fF), so each net keeps its total and the cell
holds 711 capacitors in place of 1,563 (note "Lane deck: CPU of the transistor run"). Every
bench that uses mcml_mux2 in signoff/spalatch.toml (the lane's rank 1, rank 2 and replica, and
mux2half) simulates that extraction, so the lane's eye, PRBS and energy figures come from the
extracted cell. The wiring that the extraction found against the estimates that the schematic
carried before:

| net | extracted, fF | estimate, fF |
|---|---|---|
| clock spine ckp / ckn | 29.9 / 27.4 | 8 |
| D1 master output q1_p / q1_n | 18.1 / 17.2 | 3 |
| D2 slave output q2_p / q2_n | 19.3 / 20.0 | 3 |
| D2 master output m2_p / m2_n | 18.8 / 17.0 | 3 |
| output Y_P / Y_N | 8.8 / 9.5 | none |

On benches/mux2.sp the extracted cell is 14 to 30 ps later than the schematic without wire loads
and spreads its output crossings 3 to 6 ps more (note "mcml_mux2: the drawn cell"). The nets between
cells are not in the extraction, so the lane deck gives the rank-1 to rank-2 nets, rank 2's output and
the replica's output 10 fF of wire a leg.

## Corners

The five corners of the sign-off run are locked (signoff/spalatch.limits.toml): typ (tt, 1.20 V,
27 C), slow (ss, 1.14 V, 125 C, wcs passives), slow_cold (ss, 1.14 V, -40 C, wcs), fast (ff, 1.26 V,
-40 C, bcs) and fast_hot (ff, 1.26 V, 125 C, bcs), with the reference current at 0.9, 1.0 and 1.1
times 50 uA as the passives go. doc/crossed_corners.md records each block bench run once at corners
that the specification's ranges allow but the locked set leaves out (ff at 1.14 V and 125 C, passives
crossed against the transistors, sf, fs, and the two dies' supplies at opposite ends), outside CI.

## Channel

The interposer channel (doc/channel.md) loses 2.5 dB at 1.25 GHz with 100 ohm references and 120 fF
at each pad, and each neighbour pair couples at -26 dB far end (benches/channel.sp, typ).

![channel loss and coupling](plots/channel_loss.png)
