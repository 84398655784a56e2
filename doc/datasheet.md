# Spalatch datasheet

Spalatch moves eight 2.5 Gb/s lanes and one forwarded 1.25 GHz clock between two dies on a silicon
interposer. Each die runs from 1.2 V (within 5 %) in IHP SG13G2 CMOS and takes a reference current of
50 uA from the host. The near die serialises a word per lane into a 2.5 Gb/s CML line through a 4:1
tree of reduced-latch MCML 2:1 multiplexers. The far die samples the line on the forwarded clock, after
a 4-bit deskew, and deserialises it back to words on its own divided clock.

Every figure on this page comes from a schematic simulation with estimated wire loads, named by its
bench and corner. No block is drawn yet, so no figure comes from an extracted layout, and no figure
comes from the model, which is not built yet.

## Operation

The bench supplies 1.25 GHz I and Q clocks (Q 200 ps after I), each through 50 ohm a leg with 50 ps
edges, and IREF = 50 uA from a source with 1 Mohm and 1 pF in parallel. Every current-mode tail is a
multiple of one unit device (sg13_lv_nmos, w = 4 um, l = 0.5 um) biased from VBN. The bias block sets
VBN so that a unit carries 0.55 V over 11 kohm of rsil, so every CML swing I R stays near 0.55 V as
rsil moves from 0.68 to 1.48 times its typical value. EN = 0 gates every tail of a block, and HALF = 1
halves the tails and doubles the loads.

Rank 1 samples the ser8to4 outputs on CK625 (from the divider latch that toggles on rank 2's capturing
edge of I), rank 2 samples on I, and the replica 2:1 cell on Q sends the forwarded clock with its edges
in the middle of the data eye. On the far die, the first demux12 samples on both edges of the deskewed
clock, its QE output is retimed on CK625r_a and its QO output on CK625r_b, a quarter of a 625 MHz period
later.

Until the training logic and the model exist, the lane runs with offset code 0, and its deskew code is
chosen at each corner (see Lane bench).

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

The plan took CK625 from QB, 400 ps after rank 2's capture edge, on the reckoning that the CML path
after the divider adds about 55 ps. It adds about 400 ps at typ (68 ps in the divider's clock buffer
and latch, 215 ps from the tree's root to its leaves, 115 ps in rank 1's clock buffer and selector), so QB moved
rank 1's change onto the next capture edge and left 44 ps of setup at typ. QA is used instead. The
path delay spreads with the corner (270 ps at fast, 480 ps at slow), where a clock phase would not,
but the margins stay above 230 ps.

### Far die

The first demux12 samples the data on both edges of CK1250r, so QE and QO change 400 ps apart. The
QE cell is clocked from tree a (CK625r_a) and the QO cell from tree b (CK625r_b). Four cml2cmos
convert their outputs. The QO cell's two bits then pass through rx_retime, two CMOS latches on
CK625r_a: the QOE bit passes while CK625r_a is low and the QOO bit while it is high, so each latch
opens on the edge after its input changes and closes 800 ps later. des4to8 therefore sees two groups
of changes 800 ps apart, with its inputs wired A0 = retimed QOO, A1 = retimed QOE, A2 = QEE,
A3 = QEO. The far word clock is taken from tree b's word tap and divided by a kit flip-flop on its
falling edge, so its edges fall between the two groups.

| corner | retiming latch setup / hold, ps | des4to8 input setup / hold, ps | word register setup / hold, ps | word order errors (97 bits) |
|---|---|---|---|---|
| typ | 834 / 748 | 300 / 217 | 1374 / 1798 | 0 |
| slow | 679 / 896 | 260 / 221 | 1278 / 1884 | 0 |
| slow_cold | 784 / 784 | 346 / 145 | 1295 / 1865 | 0 |
| fast | 932 / 655 | 327 / 271 | 1431 / 1749 | 0 |
| fast_hot | 856 / 727 | 273 / 266 | 1413 / 1768 | 0 |

The figures come from benches/des4to8.sp on the schematic. The second-stage demux12 cells keep at
least 139 ps of setup and hold at every corner (benches/demux.sp, schematic).

The plan retimed the QO cell's outputs with flip-flops on the two edges of CK625r_a. A flip-flop on
the next edge after each change keeps the word's bit order, but the demux12 clock buffer, its slave
latch and cml2cmos take about 360 ps of the 400 ps between the two cells' changes, so it had about
40 ps of setup at typ. A flip-flop on the edge after that has 840 ps of setup, but it holds those two
bits a whole 1.6 ns period longer than the QE bits, so each word mixes bits of two words. The latches
keep the order and open late enough.

## Blocks

| block | function | tail current, typ | bench |
|---|---|---|---|
| mcml_latch | clock-under-data latch, 0.55 V swing | 0.4 mA | benches/latch_tail.sp |
| mcml_ckbuf | local clock buffer, clock CM 0.74 V at 1.14 V | 1.2 mA | benches/latch_tail.sp |
| mcml_mux2 | reduced-latch 2:1: master latch on D1, master-slave on D2, selector, own mcml_ckbuf | 3.3 mA | benches/mux2.sp, benches/mux2half.sp |
| mcml_div2 | latch pair in negative feedback, QA and QB a quarter period apart, RST | | benches/div2.sp |
| ser8to4 | static CMOS 2:1 with retiming latches, rail-to-rail pairs out | 0.15 mA | benches/ser8to4.sp |
| cml_predrv | predriver, BAL shorts its outputs | 2.05 mA | benches/driver.sp |
| cml_driver | 108 tail units, 50 ohm rsil a leg | 108 units | benches/driver.sp |
| pad_esd | kit ESD diodes and the microbump, 120 fF | | benches/pad.sp |
| rx_amp | unterminated CML gain stage with offset_dac | 1.04 mA | benches/rxamp.sp |
| offset_dac | sign and 5 bits, LSB 2.5 mV input-referred | | benches/rxamp.sp |
| demux12 | two master-slave latches on CK and CKB, own mcml_ckbuf | 2.8 mA | benches/demux.sp |
| cml2cmos | MCML to rail-to-rail, self-biased | 0.26 mA | benches/cml2cmos.sp |
| des4to8 | static CMOS 1:2 with retiming onto one edge | 0.13 mA | benches/des4to8.sp |
| clk_rx_in | AC-coupled clock input buffer | 1.1 mA | benches/clktree.sp |
| fclk_amp | forwarded-clock receiver | | benches/deskew.sp |
| deskew | 15 equal switched cap_cmim units on IB-starved stages | | benches/deskew.sp |
| bias | VBN from IREF and an rsil replica, IB for the deskew | 0.44 mA | benches/bias.sp |
| tx_itree, rx_ck1250tree | CML clock trees to eight lanes and the divider | 3.6 mA, 3.0 mA | benches/clktree.sp |
| tx_qbranch | copy of one I-tree leaf path for the replica cell | | benches/clktree.sp |
| tx_ck625tree, rx_ck625tree | CMOS clock trees from the dividers to sixteen cells | | benches/clktree.sp |

Tail currents are the blocks' own supply currents at typ from the named bench (the driver's as a unit count, since it was trimmed after its bench run).

## Ports

Differential nets are NAME_P and NAME_N. EN, HALF, BAL, RST and the codes are CMOS levels. Every
current-mode block takes VBN from the bias block of its die, just before VDD.

| block | ports |
|---|---|
| mcml_latch | D_P D_N CK_P CK_N Q_P Q_N EN HALF VBN VDD VSS |
| mcml_ckbuf | A_P A_N Y_P Y_N EN HALF VBN VDD VSS |
| mcml_mux2 | D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N EN HALF VBN VDD VSS |
| mcml_div2 | CK_P CK_N QA_P QA_N QB_P QB_N RST EN HALF VBN VDD VSS |
| ser8to4 | D0 ... D7 CK CKB O0_P O0_N ... O3_P O3_N VDD VSS |
| cml_predrv | A_P A_N Y_P Y_N EN HALF BAL VBN VDD VSS |
| cml_driver | A_P A_N PAD_P PAD_N EN HALF VBN VDD VSS |
| pad_esd | PAD VDD VSS |
| rx_amp | IN_P IN_N OS0 ... OS5 Y_P Y_N EN HALF VBN VDD VSS |
| offset_dac | OS0 ... OS5 I_P I_N VBN VDD VSS |
| demux12 | D_P D_N CK_P CK_N QE_P QE_N QO_P QO_N EN HALF VBN VDD VSS |
| cml2cmos | A_P A_N Y YB VDD VSS |
| des4to8 | A0 ... A3 CK CKB Q0 ... Q7 VDD VSS |
| clk_rx_in | IN_P IN_N Y_P Y_N EN VBN VDD VSS |
| fclk_amp | IN_P IN_N Y_P Y_N EN HALF VBN VDD VSS |
| deskew | A_P A_N DS0 ... DS3 IB Y_P Y_N EN VDD VSS |
| bias | IREF EN VBN IB VDD VSS |
| tx_itree, rx_ck1250tree | CK_P CK_N L0_P L0_N ... L7_P L7_N DIV_P DIV_N EN HALF VBN VDD VSS |
| tx_qbranch | CK_P CK_N REP_P REP_N EN HALF VBN VDD VSS |
| tx_ck625tree | QA_P QA_N L0A_P L0A_N L0B_P L0B_N ... L7B_P L7B_N DIV_P DIV_N EN VDD VSS |
| rx_ck625tree | QA_P QA_N QB_P QB_N LA0_P LA0_N ... LA7_N LB0_P ... LB7_N DIV_P DIV_N EN VDD VSS |

The architecture lists HALF on the bias block as well. In this design every block halves its own tail
and doubles its own load, so the bias block takes no HALF.

## Lane bench

`benches/lane.sp` holds one data lane and both dies' clock paths on transistors: both bias blocks,
the clock inputs, the I, Q-branch, CK625, CK1250r and CK625r trees loaded by the clock inputs of seven
more lanes (their input devices and estimated wire), the replica clock lane, the channel with both
aggressor pairs switching PRBS15 from CML-like sources (50 ohm legs, 40 ps edges), the far die's full
data lane and clock path, and no behavioural stand-in. Eight kit flip-flops (sg13g2_dfrbp_1) launch
the words on the near die's own 312.5 MHz clock, and kit inverters load des4to8's outputs.

`lane/run.py` runs it at the corner of the sign-off run. The deck starts from zero with the supplies
ramped in 1 ns, because the operating point of the whole lane does not converge. RST holds both
dividers until 24.7 ns, and 33 words (264 bits) are compared from 40 ns, searching the PRBS7 alignment
and the eight bit orders that the far die's three 1:2 stages can start in. The eye is measured at the
RX pad against the sent bits, and the energy counts the four supplies of the data lane and the clock
path (bias blocks included) over the compared window.

Before the lane, `benches/rxtiming.sp` sweeps the deskew code at the same corner: the far die's clock
and data paths with the channel, fed by driver-like bench sources with the clock in the data eye
centre, step through codes 0 to 15, and the code whose clock edge at the first demux12 lies nearest
the eye centre of its input is used in the lane. The offset code is 0. Both are stand-ins for the
codes that the training logic will find on the model, which is not built yet.

| figure (lane bench, schematic, sign-off run) | typ | slow | fast | fast_hot |
|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (264) | 0 (264) | 0 (264) | 0 (264) |
| eye height at the RX pad, mV | 556 | 476 | 556 | 568 |
| eye width at the RX pad, UI | 0.98 | 0.92 | 0.99 | 0.98 |
| TX data lane power, mW | 20.9 | 13.2 | 31.4 | 20.2 |
| TX clock path power, mW | 28.2 | 18.2 | 41.7 | 27.6 |
| RX data lane power, mW | 12.8 | 8.2 | 19.3 | 12.7 |
| RX clock path power, mW | 12.6 | 8.8 | 17.4 | 13.1 |
| energy, pJ/bit | 29.8 | 19.4 | 43.9 | 29.5 |
| forwarded clock against the data eye centre at the TX pad, ps | -2.8 | -2.5 | -2.5 | -1.6 |
| deskew code from the sweep | 15 | 5 | 0 | 0 |
| clock against the eye centre at the first demux12, ps | -82 | -7 | +33 | +93 |

At slow_cold the run stops on its word clock check: the near bias settles from the cold start only
after about 55 ns, and the word clock starts 27 ns late. Note that the far clock path is longer than
the plan's one UI (doc/notes/deskew-fixed-delay.md), so the best code at typ is the last one and the
clock still sits 82 ps before the eye centre. The eye figures are on the schematic 2:1 cell; the
specification binds them with the extracted cell, which is not drawn yet.

![RX pad eye at slow](plots/rx_eye_slow.png)

## Block bench figures

| figure | bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| latch tail current at the clock crossing, share of settled | benches/latch_tail.sp | 0.947 | | 0.913 | |
| latch tail top at the clock crossing, V | benches/latch_tail.sp | 0.282 | | 0.154 | |
| rank 1 to rank 2 setup / hold at rank 2's clock pins, ps | benches/muxtree.sp | 155 / 641 | 711 / 85 | | 331 / 466 |
| second-stage demux12 setup / hold, worst cell, ps | benches/demux.sp | 450 / 323 | 624 / 128 | | 327 / 458 |
| clock tree skew, worst tree, ps | benches/clktree.sp | 1.4 | 2.0 | | 1.0 |
| clock tree 20-80 % slew at the farthest load, worst tree, ps | benches/clktree.sp | 128 | 169 | | 95 |

All are schematic runs of the named bench. At slow the rank-2 hold measured at its clock pins leaves
only about 25 ps at its latches, which is open (signoff/pending, rank_timing_slow).

## Channel

The interposer channel (doc/channel.md) loses 2.5 dB at 1.25 GHz with 100 ohm references and 120 fF
at each pad, and each neighbour pair couples at -26 dB far end (benches/channel.sp, typ).

![channel loss and coupling](plots/channel_loss.png)
