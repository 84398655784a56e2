# Crossed corners

The locked corners move process, passives and reference current together: slow transistors with
wcs resistors and capacitors at 1.14 V, fast ones with bcs passives at 1.26 V. The runs on this page
take each block's bench once to corners that the specification's ranges allow but the locked set
leaves out. Each is a schematic run with estimated wire loads, made outside CI by `make crossed`
(tools/crossed.py), which writes build/crossed/results.md. No locked corner or limit is changed, and
no row is judged here for sign-off.

## Corners

The reference current follows the resistors as in the locked set (iref_scale 0.9 with wcs, 1.1 with
bcs). In a split corner, vdd is the far die's supply and vdd_near the near die's, which sets the
line's common mode at vdd_near - 0.15 V.

| corner | MOS | far die (vdd) | near die (vdd_near) | temperature | rsil, cmim, HBT | iref_scale |
|---|---|---|---|---|---|---|
| ff_low_hot | ff | 1.14 V | 1.14 V | 125 C | bcs | 1.1 |
| ss_bcs | ss | 1.14 V | 1.14 V | 125 C | bcs | 1.1 |
| ff_wcs | ff | 1.26 V | 1.26 V | -40 C | wcs | 0.9 |
| sf | sf | 1.14 V | 1.14 V | 125 C | typ | 1.0 |
| fs | fs | 1.14 V | 1.14 V | 125 C | typ | 1.0 |
| split_hl_slow_cold | ss | 1.14 V | 1.26 V | -40 C | wcs | 0.9 |
| split_lh_slow_cold | ss | 1.26 V | 1.14 V | -40 C | wcs | 0.9 |
| split_hl_fast_hot | ff | 1.14 V | 1.26 V | 125 C | bcs | 1.1 |
| split_lh_fast_hot | ff | 1.26 V | 1.14 V | 125 C | bcs | 1.1 |
| ss_high_cold | ss | 1.26 V | 1.26 V | -40 C | wcs | 0.9 |

sf and fs are run at the low supply and the hot end, where the CML headroom and the CMOS converters
have least to spare. ss_high_cold is the equal-supply twin of split_lh_slow_cold and runs the deskew
bench only. The deskew bench was also run at the locked slow_cold and fast_hot corners as twins of
the other split corners.

## Split-supply decks

Every block bench takes one {vdd}. Three benches whose line comes from the near die were copied into
tests/cases/ with the line's common mode taken from vdd_near and every block left on vdd.

| deck | copied from | change |
|---|---|---|
| tests/cases/deskew_split.sp | benches/deskew.sp | clock line common mode from vdd_near |
| tests/cases/rxoffset_split.sp | benches/rxoffset.sp | balanced line from a VDD_NEAR source |
| tests/cases/demux_split.sp | benches/demux.sp | data line from vdd_near, and rx_amp without EN (see below) |

When these runs were made, benches/demux.sp passed EN to rx_amp, which lost that port when its tail
gating moved to the bias block, so ngspice refused the deck. The copy drops that one node, and it
runs at the single-supply crossed corners too, where vdd_near equals vdd. main's demux bench has
since been reworked, so the copy must be made again from it before the next run.
benches/rxamp.sp, benches/driver.sp and benches/driver_modes.sp also hold parts of both dies on one
{vdd} (the line's common mode, and the far pads' ESD diodes) and were not split here.

## Judging

A run works when every figure named below is present, finite and within its limit. The limits are
the locked rows where a row's figure is printed by the bench, the project's own margin rows, and the
bench's own sense elsewhere.

| bench | figures and limits | from |
|---|---|---|
| driver | swing_mvppd >= 500 | driver_swing (bound at slow) |
| mux2half | errors = 0, bits >= 127 | mux2_half, mux2_half_bits |
| deskew, deskew_split | range_ps >= 120, max_step_ps <= 16, min_step_ps >= 1 | deskew_range, deskew_step, deskew_monotonic |
| rxoffset, rxoffset_split | residual_mv <= 10, trim_range_mv >= 40 (one mismatch sample, seed 1) | offset_residual, offset_trim_range |
| muxtree | setup_ps and hold_ps >= 100 | rank2_setup, rank2_hold |
| ser8to4 | setup_ps and hold_ps >= 100, errors and rank1_errors = 0 | rank1_setup, rank1_hold, bench |
| demux_split | setup_ps and hold_ps >= 100 | demux2_setup, demux2_hold |
| des4to8 | setup_ps and hold_ps >= 100, order_errors = 0 | des4to8_setup, des4to8_hold, des4to8_order |
| bias | every settling time <= 30 ns | the 30 ns settling of the design review |
| latch_tail | differential Q swing over the last 4 ns >= 0.5 V | bench |
| mux2 | errors = 0 through lane.bitcheck, bits >= 127 | bench |
| div2 | fout_mhz within 1 % of 625, no free run with RST high | bench |
| cml2cmos | errors = 0, duty_pct 40 to 60 | bench |
| clktree | skew_ps below the bench's 1e12 mark for a dead lane | bench |
| rxamp | gain_db > 0, trim_range_mv >= 40 | bench |
| driver_modes, pad | figures present | bench |

An ngspice error line, a failed measurement or a bit check that cannot read its table also fails a
run.

## Results

Every run below is a schematic run of the named deck at the named corner, one run each, made outside
CI. Figure names are the benches' own. Most runs are on main's cells after its merge of the resized
clock buffers, predriver and trees (rxoffset, cml2cmos and pad just before it, on cells that it left
unchanged). main then merged the far clock path, graded deskew units and fixes of the demux, clock
and deskew benches. After that merge only the four deskew_split runs and the deskew runs at fast_hot
and ss_high_cold were made again, so the other deskew rows (ff_low_hot, ss_bcs, ff_wcs, sf, fs and
slow_cold) are on the earlier equal units, and every other row is on the earlier cells.

| bench | corner | key figures | result |
|---|---|---|---|
| bias | ff_low_hot | settle_powerup_ns 12.3, settle_ns 22.3, settle_half_ns 18.5, settle_lane_ns 22.6, vbn_v 0.394 | works |
| bias | ss_bcs | settle_powerup_ns 33.8, settle_ns 29.7, settle_half_ns 23.1, settle_lane_ns 30.3, vbn_v 0.506 | fails: settle_powerup_ns = 33.85 against <= 30 (bench); settle_lane_ns = 30.31 against <= 30 (bench) |
| bias | ff_wcs | settle_powerup_ns 8.72, settle_ns 8.65, settle_half_ns 15.6, settle_lane_ns 8.82, vbn_v 0.443 | works |
| bias | sf | settle_powerup_ns 24.3, settle_ns 13.6, settle_half_ns 20.1, settle_lane_ns 14.6, vbn_v 0.455 | works |
| bias | fs | settle_powerup_ns 15.6, settle_ns 18.6, settle_half_ns 21.6, settle_lane_ns 18.6, vbn_v 0.401 | works |
| latch_tail | ff_low_hot | q_swing_vppd 1.25, tail_share 0.953, tail_top_v 0.344 | works |
| latch_tail | ss_bcs | q_swing_vppd 1.28, tail_share 0.923, tail_top_v 0.221 | works |
| latch_tail | ff_wcs | q_swing_vppd 1.17, tail_share 0.949, tail_top_v 0.404 | works |
| latch_tail | sf | q_swing_vppd 1.25, tail_share 0.955, tail_top_v 0.289 | works |
| latch_tail | fs | q_swing_vppd 1.25, tail_share 0.951, tail_top_v 0.322 | works |
| mux2 | ff_low_hot | errors 0, bits 149, output_swing_vppd 1.18, sel_tail_top_v 0.337 | works |
| mux2 | ss_bcs | errors 0, bits 149, output_swing_vppd 1.24, sel_tail_top_v 0.218 | works |
| mux2 | ff_wcs | errors 0, bits 149, output_swing_vppd 1.12, sel_tail_top_v 0.399 | works |
| mux2 | sf | errors 0, bits 149, output_swing_vppd 1.19, sel_tail_top_v 0.283 | works |
| mux2 | fs | errors 0, bits 149, output_swing_vppd 1.2, sel_tail_top_v 0.316 | works |
| mux2half | ff_low_hot | errors 0, bits 156, output_swing_vppd 1.2, sel_tail_top_v 0.334 | works |
| mux2half | ss_bcs | errors 0, bits 156, output_swing_vppd 1.19, sel_tail_top_v 0.251 | works |
| mux2half | ff_wcs | errors 0, bits 156, output_swing_vppd 1.14, sel_tail_top_v 0.382 | works |
| mux2half | sf | errors 0, bits 156, output_swing_vppd 1.2, sel_tail_top_v 0.279 | works |
| mux2half | fs | errors 0, bits 156, output_swing_vppd 1.2, sel_tail_top_v 0.322 | works |
| div2 | ff_low_hot | fout_mhz 625, qa_swing 1.02, selfosc_mhz 2603, selfosc_rst_mhz 0 | works |
| div2 | ss_bcs | fout_mhz 625, qa_swing 1.1, selfosc_mhz 2203, selfosc_rst_mhz 0 | works |
| div2 | ff_wcs | fout_mhz 625, qa_swing 1.05, selfosc_mhz 2573, selfosc_rst_mhz 0 | works |
| div2 | sf | fout_mhz 625, qa_swing 1.01, selfosc_mhz 2158, selfosc_rst_mhz 0 | works |
| div2 | fs | fout_mhz 625, qa_swing 1, selfosc_mhz 2098, selfosc_rst_mhz 0 | works |
| driver | ff_low_hot | swing_mvppd 579, far_mvppd 574, supply_ma 6.89 | works |
| driver | ss_bcs | swing_mvppd 598, far_mvppd 592, supply_ma 6.9 | works |
| driver | ff_wcs | swing_mvppd 545, far_mvppd 539, supply_ma 7.89 | works |
| driver | sf | swing_mvppd 586, far_mvppd 583, supply_ma 5.95 | works |
| driver | fs | swing_mvppd 586, far_mvppd 582, supply_ma 5.99 | works |
| driver_modes | ff_low_hot | half_swing_mvppd 303, bal_mv -0.352, idle_supply_ua 57.2, wake_ns 8.69 | works |
| driver_modes | ss_bcs | half_swing_mvppd 301, bal_mv -0.217, idle_supply_ua 25.7, wake_ns 11.8 | works |
| driver_modes | ff_wcs | half_swing_mvppd 286, bal_mv -0.119, idle_supply_ua 13.6, wake_ns 7.66 | works |
| driver_modes | sf | half_swing_mvppd 305, bal_mv -0.257, idle_supply_ua 31.8, wake_ns 11.0 | works |
| driver_modes | fs | half_swing_mvppd 307, bal_mv -0.337, idle_supply_ua 46.1, wake_ns 11.8 | works |
| pad | ff_low_hot | pad_ff 124 | works |
| pad | ss_bcs | pad_ff 124 | works |
| pad | ff_wcs | pad_ff 117 | works |
| pad | sf | pad_ff 124 | works |
| pad | fs | pad_ff 124 | works |
| clktree | ff_low_hot | skew_ps 1.56, slew_ps 221, qbranch_iq_ps 1.7 | works |
| clktree | ss_bcs | skew_ps 2.27, slew_ps 219, qbranch_iq_ps 0.466 | works |
| clktree | ff_wcs | skew_ps 1.18, slew_ps 182, qbranch_iq_ps 1.67 | works |
| clktree | sf | skew_ps 1.88, slew_ps 243, qbranch_iq_ps 1.99 | works |
| clktree | fs | skew_ps 1.83, slew_ps 249, qbranch_iq_ps 2.18 | works |
| cml2cmos | ff_low_hot | errors 0, bits 80, duty_pct 50.1, delay_rise_ps 248 | works |
| cml2cmos | ss_bcs | errors 0, bits 80, duty_pct 51.2, delay_rise_ps 336 | works |
| cml2cmos | ff_wcs | errors 0, bits 80, duty_pct 50.5, delay_rise_ps 175 | works |
| cml2cmos | sf | errors 0, bits 80, duty_pct 50.9, delay_rise_ps 277 | works |
| cml2cmos | fs | errors 0, bits 80, duty_pct 50.2, delay_rise_ps 300 | works |
| rxamp | ff_low_hot | gain_db 6.31, bw_ghz 2.55, swing_mvppd 855, trim_range_mv 86.3 | works |
| rxamp | ss_bcs | gain_db 6.82, bw_ghz 2.6, swing_mvppd 934, trim_range_mv 87.6 | works |
| rxamp | ff_wcs | gain_db 7.35, bw_ghz 2.57, swing_mvppd 936, trim_range_mv 72.2 | works |
| rxamp | sf | gain_db 6.81, bw_ghz 2.36, swing_mvppd 921, trim_range_mv 82.6 | works |
| rxamp | fs | gain_db 6.69, bw_ghz 2.36, swing_mvppd 893, trim_range_mv 82.2 | works |
| rxoffset | ff_low_hot | code -1, residual_mv 0.121, raw_mv 2.33, trim_range_mv 85.1 | works |
| rxoffset | ss_bcs | code -1, residual_mv 0.0935, raw_mv 2.33, trim_range_mv 86.2 | works |
| rxoffset | ff_wcs | code -1, residual_mv 1.26, raw_mv 3.07, trim_range_mv 71.3 | works |
| rxoffset | sf | code -1, residual_mv 0.529, raw_mv 2.61, trim_range_mv 81.2 | works |
| rxoffset | fs | code -1, residual_mv 0.473, raw_mv 2.55, trim_range_mv 81.0 | works |
| rxoffset_split | split_hl_slow_cold | code -1, residual_mv 0.683, raw_mv 2.54, trim_range_mv 71.5 | works |
| rxoffset_split | split_lh_slow_cold | code -1, residual_mv 0.872, raw_mv 2.77, trim_range_mv 74.1 | works |
| rxoffset_split | split_hl_fast_hot | code 0, residual_mv 2.08, raw_mv 2.08, trim_range_mv 83.4 | works |
| rxoffset_split | split_lh_fast_hot | code -1, residual_mv 0.047, raw_mv 2.26, trim_range_mv 86.0 | works |
| deskew | ff_low_hot | range_ps 126, max_step_ps 9.24, min_step_ps 7.29, delay_code0_ps 391 | works |
| deskew | ss_bcs | range_ps 156, max_step_ps 12.0, min_step_ps 8.89, delay_code0_ps 520 | works |
| deskew | ff_wcs | range_ps 170, max_step_ps 13.6, min_step_ps 8.57, delay_code0_ps 372 | works |
| deskew | sf | range_ps 158, max_step_ps 13.2, min_step_ps 8.67, delay_code0_ps 462 | works |
| deskew | fs | range_ps 157, max_step_ps 12.2, min_step_ps 8.67, delay_code0_ps 460 | works |
| deskew | ss_high_cold | range_ps 204, max_step_ps 15.1, min_step_ps 11.5, delay_code0_ps 476 | works |
| deskew | slow_cold | range_ps 209, max_step_ps 15.7, min_step_ps 11.4, delay_code0_ps 533 | works |
| deskew | fast_hot | range_ps 128, max_step_ps 9.06, min_step_ps 7.79, delay_code0_ps 372 | works |
| deskew_split | split_hl_slow_cold | range_ps 221, max_step_ps 15.2, min_step_ps 14.0, delay_code0_ps 539 | works |
| deskew_split | split_lh_slow_cold | range_ps 203, max_step_ps 14.7, min_step_ps 11.5, delay_code0_ps 477 | works |
| deskew_split | split_hl_fast_hot | range_ps 134, max_step_ps 9.33, min_step_ps 8.47, delay_code0_ps 402 | works |
| deskew_split | split_lh_fast_hot | range_ps 128, max_step_ps 10.5, min_step_ps 6.72, delay_code0_ps 372 | works |
| demux | ff_low_hot |  | not run (see below) |
| demux | ss_bcs |  | not run (see below) |
| demux | ff_wcs |  | not run (see below) |
| demux | sf |  | not run (see below) |
| demux | fs |  | not run (see below) |
| demux_split | ff_low_hot | setup_ps 437, hold_ps 330, first_setup_ps 203, first_hold_ps 192 | works |
| demux_split | ss_bcs | setup_ps 634, hold_ps 126, first_setup_ps 206, first_hold_ps 191 | works |
| demux_split | ff_wcs | setup_ps 328, hold_ps 453, first_setup_ps 200, first_hold_ps 198 | works |
| demux_split | sf | setup_ps 507, hold_ps 250, first_setup_ps 204, first_hold_ps 192 | works |
| demux_split | fs | setup_ps 537, hold_ps 219, first_setup_ps 206, first_hold_ps 188 | works |
| demux_split | split_hl_slow_cold | setup_ps 569, hold_ps 194, first_setup_ps 201, first_hold_ps 196 | works |
| demux_split | split_lh_slow_cold | setup_ps 446, hold_ps 326, first_setup_ps 199, first_hold_ps 199 | works |
| demux_split | split_hl_fast_hot | setup_ps 437, hold_ps 331, first_setup_ps 205, first_hold_ps 190 | works |
| demux_split | split_lh_fast_hot | setup_ps 375, hold_ps 394, first_setup_ps 202, first_hold_ps 194 | works |
| muxtree | ff_low_hot | crossings_checked 26, setup_ps 456, hold_ps 323, setup_pin_ps 388, hold_pin_ps 393 | works |
| muxtree | ss_bcs | crossings_checked 26, setup_ps 444, hold_ps 341, setup_pin_ps 372, hold_pin_ps 414 | works |
| muxtree | ff_wcs | crossings_checked 26, setup_ps 504, hold_ps 289, setup_pin_ps 445, hold_pin_ps 350 | works |
| muxtree | sf | crossings_checked 26, setup_ps 417, hold_ps 366, setup_pin_ps 342, hold_pin_ps 440 | works |
| muxtree | fs | crossings_checked 26, setup_ps 404, hold_ps 376, setup_pin_ps 328, hold_pin_ps 454 | works |
| des4to8 | ff_low_hot | order_errors 0, checked_bits 97, setup_ps 260, hold_ps 245 | works |
| des4to8 | ss_bcs | order_errors 0, checked_bits 97, setup_ps 275, hold_ps 202 | works |
| des4to8 | ff_wcs | order_errors 0, checked_bits 97, setup_ps 297, hold_ps 272 | works |
| des4to8 | sf | order_errors 0, checked_bits 97, setup_ps 246, hold_ps 228 | works |
| des4to8 | fs | order_errors 0, checked_bits 97, setup_ps 244, hold_ps 216 | works |
| ser8to4 | ff_low_hot | errors 0, rank1_errors 0, bits 72, setup_ps 1133, hold_ps 457 | works |
| ser8to4 | ss_bcs | errors 0, rank1_errors 0, bits 72, setup_ps 841, hold_ps 732 | works |
| ser8to4 | ff_wcs | errors 0, rank1_errors 0, bits 72, setup_ps 1260, hold_ps 331 | works |
| ser8to4 | sf | errors 0, rank1_errors 0, bits 72, setup_ps 1034, hold_ps 551 | works |
| ser8to4 | fs | errors 0, rank1_errors 0, bits 72, setup_ps 1005, hold_ps 576 | works |

Every other run works. The smallest margins against a row are demux_split's second-stage hold of
126 ps at ss_bcs (row 100 ps), the driver's swing of 545 mVppd at ff_wcs (row 500 mVppd, bound at
slow only) and the deskew's largest step of 15.2 ps at split_hl_slow_cold (row 16 ps).

## Failing cases

| bench, corner | figure | twin or nearest locked run | what fails |
|---|---|---|---|
| bias, ss_bcs | settle_powerup_ns 33.9, settle_lane_ns 30.3 | locked slow: 30.3 ns from power-up (doc/notes/bias-wake.md) | 30 ns settling |

The bias case is in doc/notes/bias-settling-crossed-passives.md, on the cells before main's last
merge, and no cell was changed for it. On the earlier equal deskew units two split runs failed:
split_lh_slow_cold with a largest step of 16.25 ps (row 16 ps, twin 15.19 ps) and split_lh_fast_hot
with a range of 119.5 ps (row 120 ps, twin 121.2 ps). Both need the near die 0.12 V under the far
die, and main's graded units cure both (doc/notes/deskew-split-supply.md).

## Runs that did not run

| bench | corners | reason |
|---|---|---|
| benches/demux.sp | the five single-supply corners | on the cells of these runs the deck passed EN to rx_amp, which has no EN port now, and ngspice stopped with "Too many parameters for subcircuit type rx_amp"; tests/cases/demux_split.sp stood in for it. main's deck now passes HALF and was not run again |
| benches/farclk.sp | every corner | the deck came with main's last merge and was not run |

benches/clktree.sp first failed on a tx_ck625tree port count at every corner, and ran at every
corner once main's updated deck was merged. Those are the runs in the table. main has since changed
the clock bench again, and it was not run again.
