# Crossed corners

The locked corners move process, passives and reference current together: slow transistors with
wcs resistors and capacitors at 1.14 V, fast ones with bcs passives at 1.26 V. The runs on this page
take each block's bench once to corners that the specification's ranges allow but the locked set
leaves out, and to the two dies' supplies at opposite ends of their range. Each is a schematic run
with estimated wire loads, made outside CI by `make crossed` (tools/crossed.py), which writes
build/crossed/results.md. `make crossed CROSSED_ARGS="--jobs 2"` runs two decks at once, each on
one thread. No locked corner or limit is changed, and no row is judged here for sign-off.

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
bench only. The deskew bench is also run at the locked slow_cold and fast_hot corners as twins of
the other split corners.

## Split-supply decks

Every block bench takes one {vdd}. Four benches whose line comes from the near die have a copy in
tests/cases/ that differs from the bench in one change, and only the copy runs at the split corners.

| deck | copied from | change |
|---|---|---|
| tests/cases/deskew_split.sp | benches/deskew.sp | clock line common mode from vdd_near |
| tests/cases/rxoffset_split.sp | benches/rxoffset.sp | balanced line from a VDD_NEAR source |
| tests/cases/demux_split.sp | benches/demux.sp | data line from a VDD_NEAR source |
| tests/cases/farclk_split.sp | benches/farclk.sp | the near die's data, clock and idle lane sources on a vdd_near supply |

tests/test_crossed.py takes the change back out of each copy and compares the rest with its bench,
so a copy that falls behind its bench fails the tests. benches/rxamp.sp, benches/driver.sp and
benches/driver_modes.sp also hold parts of both dies on one {vdd} (the line's common mode, and the
far pads' ESD diodes) and are not split.

## Judging

A run works when every figure named below is present, finite and within its limit. The limits are
the locked rows and the project's own rows of signoff/spalatch.toml where the bench prints the row's
figure, and the bench's own sense elsewhere.

| bench | figures and limits | from |
|---|---|---|
| driver | swing_mvppd >= 500 | driver_swing (bound at slow) |
| mux2half | errors = 0, bits >= 127 | mux2_half, mux2_half_bits |
| deskew, deskew_split | range_ps >= 120, max_step_ps <= 16, min_step_ps >= 1 | deskew_range, deskew_step, deskew_monotonic |
| rxoffset, rxoffset_split | residual_mv <= 10, trim_range_mv >= 40, raw_mv <= 40 (one mismatch sample, seed 1) | offset_residual, offset_trim_range, offset_before_trim |
| farclk, farclk_split | code and code_half 2 to 13, offset_ps and offset_half_ps within 20 | centring_code, centring_code_half, centring_offset, centring_offset_half |
| demux, demux_split | setup_ps and hold_ps >= 100 | demux2_setup, demux2_hold |
| muxtree | setup_ps and hold_ps >= 100 | rank2_setup, rank2_hold |
| ser8to4 | setup_ps and hold_ps >= 100, errors and rank1_errors = 0 | rank1_setup, rank1_hold, bench |
| des4to8 | des4to8_setup_ps, des4to8_hold_ps, retime_setup_ps and retime_hold_ps >= 100, word_errors = 0 (lane/deserialiser.py) | des4to8_setup, des4to8_hold, des4to8_order |
| des4to8_half | the same at HALF = 1 | des4to8_half_setup, des4to8_half_hold, des4to8_half_errors |
| bias | the eight settling times (near and far die, full and half rate, bias line and lane branch) <= 30 ns, overshoot_noload_pct <= 10 | bias_settle and its seven siblings, bias_light_load |
| bias | settle_powerup_ns and settle_far_powerup_ns <= 30 | bench |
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

Every run below is a schematic run with estimated wire loads, one run of the named deck at the named
corner, made outside CI with ngspice 45 on one thread. The des4to8 and des4to8_half runs are on commit
5045265, with rx_retime's flip-flops and the word register of eight kit flip-flops. The clktree, demux, demux_split, farclk and
farclk_split runs are on the cells and benches of main at bade9a4 (demux12's output caps
in demux12_hold, 25 fF on the second stage, and the centring bench reading its crossings past the
clock path's latency). The other runs are on the cells of main at ec8ed68, which main's commits up
to bade9a4 leave unchanged for those benches. The bias, deskew, deskew_split, driver and mux2half
runs are on the benches of 1af0c97 (longer time steps), made from commits 2333418 and 9a54e3c of
this branch. Every other run is on the benches of ec8ed68 (commits 677acbd and 7b01c78). On the
earlier benches the bias, deskew and driver figures differed from those below by under 0.2 ns,
0.4 ps and 1 mV, and the same runs failed. Figure names are the benches' own.

| bench | corner | key figures | result |
|---|---|---|---|
| bias | ff_low_hot | settle_powerup_ns 26.64, settle_ns 33.22, settle_half_ns 28.74, settle_lane_ns 33.41, settle_lane_half_ns 28.89, settle_far_ns 32.43, settle_far_half_ns 25.42, settle_far_lane_ns 32.6, settle_far_lane_half_ns 25.56, vbn_v 0.3983 | fails |
| bias | ss_bcs | settle_powerup_ns 13.23, settle_ns 23.51, settle_half_ns 30.04, settle_lane_ns 23.97, settle_lane_half_ns 30.36, settle_far_ns 29.54, settle_far_half_ns 27.08, settle_far_lane_ns 29.98, settle_far_lane_half_ns 27.36, vbn_v 0.505 | fails |
| bias | ff_wcs | settle_powerup_ns 9.931, settle_ns 9.718, settle_half_ns 12.15, settle_lane_ns 9.864, settle_lane_half_ns 12.33, settle_far_ns 9.715, settle_far_half_ns 11.63, settle_far_lane_ns 9.868, settle_far_lane_half_ns 11.77, vbn_v 0.4428 | works |
| bias | sf | settle_powerup_ns 15.9, settle_ns 21.6, settle_half_ns 25.69, settle_lane_ns 21.95, settle_lane_half_ns 25.95, settle_far_ns 23.6, settle_far_half_ns 22.94, settle_far_lane_ns 23.9, settle_far_lane_half_ns 23.18, vbn_v 0.4557 | works |
| bias | fs | settle_powerup_ns 16.4, settle_ns 32.17, settle_half_ns 35.46, settle_lane_ns 32.39, settle_lane_half_ns 35.64, settle_far_ns 33.18, settle_far_half_ns 31.32, settle_far_lane_ns 33.38, settle_far_lane_half_ns 31.48, vbn_v 0.401 | fails |
| latch_tail | ff_low_hot | q_swing_vppd 1.272, tail_share 0.9504, tail_top_v 0.3336 | works |
| latch_tail | ss_bcs | q_swing_vppd 1.267, tail_share 0.9272, tail_top_v 0.2256 | works |
| latch_tail | ff_wcs | q_swing_vppd 1.17, tail_share 0.9496, tail_top_v 0.4058 | works |
| latch_tail | sf | q_swing_vppd 1.253, tail_share 0.9536, tail_top_v 0.2867 | works |
| latch_tail | fs | q_swing_vppd 1.249, tail_share 0.9512, tail_top_v 0.3214 | works |
| mux2 | ff_low_hot | errors 0, bits 149, output_swing_vppd 1.211, sel_tail_top_v 0.3274 | works |
| mux2 | ss_bcs | errors 0, bits 149, output_swing_vppd 1.232, sel_tail_top_v 0.2223 | works |
| mux2 | ff_wcs | errors 0, bits 149, output_swing_vppd 1.113, sel_tail_top_v 0.4 | works |
| mux2 | sf | errors 0, bits 149, output_swing_vppd 1.201, sel_tail_top_v 0.281 | works |
| mux2 | fs | errors 0, bits 149, output_swing_vppd 1.2, sel_tail_top_v 0.3151 | works |
| mux2half | ff_low_hot | errors 0, bits 156, output_swing_vppd 1.217, sel_tail_top_v 0.3279 | works |
| mux2half | ss_bcs | errors 0, bits 156, output_swing_vppd 1.181, sel_tail_top_v 0.2555 | works |
| mux2half | ff_wcs | errors 0, bits 156, output_swing_vppd 1.13, sel_tail_top_v 0.3855 | works |
| mux2half | sf | errors 0, bits 156, output_swing_vppd 1.203, sel_tail_top_v 0.2786 | works |
| mux2half | fs | errors 0, bits 156, output_swing_vppd 1.198, sel_tail_top_v 0.3235 | works |
| div2 | ff_low_hot | fout_mhz 625, qa_swing 1.054, selfosc_mhz 1415, selfosc_rst_mhz 0 | works |
| div2 | ss_bcs | fout_mhz 625, qa_swing 1.114, selfosc_mhz 1388, selfosc_rst_mhz 0 | works |
| div2 | ff_wcs | fout_mhz 625, qa_swing 1.017, selfosc_mhz 1612, selfosc_rst_mhz 0 | works |
| div2 | sf | fout_mhz 625, qa_swing 1.062, selfosc_mhz 1254, selfosc_rst_mhz 0 | works |
| div2 | fs | fout_mhz 625, qa_swing 1.051, selfosc_mhz 1226, selfosc_rst_mhz 0 | works |
| driver | ff_low_hot | swing_mvppd 594.4, far_mvppd 589.2, supply_ma 7.208 | works |
| driver | ss_bcs | swing_mvppd 590.4, far_mvppd 584.9, supply_ma 6.942 | works |
| driver | ff_wcs | swing_mvppd 541.6, far_mvppd 536.1, supply_ma 7.975 | works |
| driver | sf | swing_mvppd 590.8, far_mvppd 586.8, supply_ma 6.108 | works |
| driver | fs | swing_mvppd 587, far_mvppd 583.3, supply_ma 6.114 | works |
| driver_modes | ff_low_hot | half_swing_mvppd 309.1, bal_mv -0.3585, idle_supply_ua 87.83, wake_ns 4.549 | works |
| driver_modes | ss_bcs | half_swing_mvppd 298.3, bal_mv -0.2152, idle_supply_ua 36.57, wake_ns 6.203 | works |
| driver_modes | ff_wcs | half_swing_mvppd 284.4, bal_mv -0.1185, idle_supply_ua 15.6, wake_ns 7.276 | works |
| driver_modes | sf | half_swing_mvppd 306.3, bal_mv -0.2586, idle_supply_ua 45.08, wake_ns 6.048 | works |
| driver_modes | fs | half_swing_mvppd 306.3, bal_mv -0.3373, idle_supply_ua 69.8, wake_ns 9.508 | works |
| pad | ff_low_hot | pad_ff 123.8 | works |
| pad | ss_bcs | pad_ff 123.8 | works |
| pad | ff_wcs | pad_ff 117.3 | works |
| pad | sf | pad_ff 123.8 | works |
| pad | fs | pad_ff 123.8 | works |
| clktree | ff_low_hot | skew_ps 1.501, slew_ps 223.1, qbranch_iq_ps 1.461 | works |
| clktree | ss_bcs | skew_ps 1.878, slew_ps 223.6, qbranch_iq_ps 0.469 | works |
| clktree | ff_wcs | skew_ps 1.171, slew_ps 185.3, qbranch_iq_ps 1.63 | works |
| clktree | sf | skew_ps 1.607, slew_ps 247.1, qbranch_iq_ps 1.877 | works |
| clktree | fs | skew_ps 1.816, slew_ps 252.5, qbranch_iq_ps 2.079 | works |
| cml2cmos | ff_low_hot | errors 0, bits 80, duty_pct 50.1, delay_rise_ps 248.3 | works |
| cml2cmos | ss_bcs | errors 0, bits 80, duty_pct 51.23, delay_rise_ps 335.7 | works |
| cml2cmos | ff_wcs | errors 0, bits 80, duty_pct 50.51, delay_rise_ps 174.7 | works |
| cml2cmos | sf | errors 0, bits 80, duty_pct 50.89, delay_rise_ps 277.5 | works |
| cml2cmos | fs | errors 0, bits 80, duty_pct 50.2, delay_rise_ps 300.2 | works |
| rxamp | ff_low_hot | gain_db 6.423, bw_ghz 2.549, swing_mvppd 863, trim_range_mv 87.21 | works |
| rxamp | ss_bcs | gain_db 6.759, bw_ghz 2.6, swing_mvppd 927.7, trim_range_mv 87.25 | works |
| rxamp | ff_wcs | gain_db 7.328, bw_ghz 2.571, swing_mvppd 932.6, trim_range_mv 72.06 | works |
| rxamp | sf | gain_db 6.844, bw_ghz 2.371, swing_mvppd 924.3, trim_range_mv 82.81 | works |
| rxamp | fs | gain_db 6.705, bw_ghz 2.362, swing_mvppd 893.8, trim_range_mv 82.25 | works |
| rxoffset | ff_low_hot | code 1, residual_mv 1.532, raw_mv 3.838, trim_range_mv 88.33 | works |
| rxoffset | ss_bcs | code 1, residual_mv 1.445, raw_mv 3.8, trim_range_mv 88.28 | works |
| rxoffset | ff_wcs | code 1, residual_mv 1.444, raw_mv 3.377, trim_range_mv 73.41 | works |
| rxoffset | sf | code 1, residual_mv 1.477, raw_mv 3.678, trim_range_mv 83.92 | works |
| rxoffset | fs | code 1, residual_mv 1.503, raw_mv 3.673, trim_range_mv 83.3 | works |
| rxoffset_split | split_hl_slow_cold | code 1, residual_mv 1.569, raw_mv 3.56, trim_range_mv 73.72 | works |
| rxoffset_split | split_lh_slow_cold | code 1, residual_mv 1.413, raw_mv 3.438, trim_range_mv 76.42 | works |
| rxoffset_split | split_hl_fast_hot | code 1, residual_mv 1.681, raw_mv 3.969, trim_range_mv 87.01 | works |
| rxoffset_split | split_lh_fast_hot | code 1, residual_mv 1.55, raw_mv 3.859, trim_range_mv 89.35 | works |
| deskew | slow_cold | range_ps 222.4, max_step_ps 15.06, min_step_ps 14.65 | works |
| deskew | fast_hot | range_ps 126.2, max_step_ps 8.78, min_step_ps 7.83 | works |
| deskew | ff_low_hot | range_ps 130.5, max_step_ps 9.035, min_step_ps 8.295, delay_code0_ps 400.6 | works |
| deskew | ss_bcs | range_ps 161.8, max_step_ps 11.11, min_step_ps 10.27, delay_code0_ps 518.8 | works |
| deskew | ff_wcs | range_ps 177.2, max_step_ps 13.06, min_step_ps 10.48, delay_code0_ps 391 | works |
| deskew | sf | range_ps 162.4, max_step_ps 11.12, min_step_ps 10.6, delay_code0_ps 469 | works |
| deskew | fs | range_ps 164.6, max_step_ps 11.49, min_step_ps 10.64, delay_code0_ps 469.2 | works |
| deskew | ss_high_cold | range_ps 204.3, max_step_ps 14.58, min_step_ps 11.96, delay_code0_ps 477.9 | works |
| deskew_split | split_hl_slow_cold | range_ps 222.9, max_step_ps 15.21, min_step_ps 14.55, delay_code0_ps 540.2 | works |
| deskew_split | split_lh_slow_cold | range_ps 204.3, max_step_ps 14.62, min_step_ps 11.97, delay_code0_ps 477.7 | works |
| deskew_split | split_hl_fast_hot | range_ps 133.4, max_step_ps 9.475, min_step_ps 8.485, delay_code0_ps 403.8 | works |
| deskew_split | split_lh_fast_hot | range_ps 125.6, max_step_ps 8.695, min_step_ps 7.761, delay_code0_ps 371.6 | works |
| demux | ff_low_hot | setup_ps 449.5, hold_ps 317.7, first_setup_ps 186.8, first_hold_ps 192.3 | works |
| demux | ss_bcs | setup_ps 632.6, hold_ps 128.3, first_setup_ps 186.7, first_hold_ps 181.4 | works |
| demux | ff_wcs | setup_ps 329.5, hold_ps 446.5, first_setup_ps 191.3, first_hold_ps 194.4 | works |
| demux | sf | setup_ps 507.9, hold_ps 246.4, first_setup_ps 183.7, first_hold_ps 182.5 | works |
| demux | fs | setup_ps 539.1, hold_ps 215.7, first_setup_ps 184, first_hold_ps 183.1 | works |
| demux_split | split_hl_slow_cold | setup_ps 555.5, hold_ps 207.8, first_setup_ps 182, first_hold_ps 170.2 | works |
| demux_split | split_lh_slow_cold | setup_ps 438.5, hold_ps 330.8, first_setup_ps 186.7, first_hold_ps 182.1 | works |
| demux_split | split_hl_fast_hot | setup_ps 449.6, hold_ps 317.8, first_setup_ps 187.3, first_hold_ps 192.2 | works |
| demux_split | split_lh_fast_hot | setup_ps 390.6, hold_ps 377.8, first_setup_ps 187.4, first_hold_ps 194.9 | works |
| muxtree | ff_low_hot | crossings_checked 26, setup_ps 427.4, hold_ps 351, setup_pin_ps 359.7, hold_pin_ps 420.5 | works |
| muxtree | ss_bcs | crossings_checked 26, setup_ps 420.3, hold_ps 365, setup_pin_ps 349.1, hold_pin_ps 437.5 | works |
| muxtree | ff_wcs | crossings_checked 26, setup_ps 485.2, hold_ps 308.8, setup_pin_ps 425.5, hold_pin_ps 369.9 | works |
| muxtree | sf | crossings_checked 26, setup_ps 387.2, hold_ps 395.9, setup_pin_ps 312.9, hold_pin_ps 470.4 | works |
| muxtree | fs | crossings_checked 26, setup_ps 374.5, hold_ps 407.7, setup_pin_ps 297.7, hold_pin_ps 485.1 | works |
| des4to8 | ff_low_hot | word_errors 0, checked_bits 113, des4to8_setup_ps 341.4, des4to8_hold_ps 302.5, retime_setup_ps 799.4, retime_hold_ps 372.4 | works |
| des4to8 | ss_bcs | word_errors 0, checked_bits 113, des4to8_setup_ps 301.4, des4to8_hold_ps 225.3, retime_setup_ps 735, retime_hold_ps 414.3 | works |
| des4to8 | ff_wcs | word_errors 0, checked_bits 113, des4to8_setup_ps 349.4, des4to8_hold_ps 310.8, retime_setup_ps 875.6, retime_hold_ps 305.9 | works |
| des4to8 | sf | word_errors 0, checked_bits 113, des4to8_setup_ps 329.6, des4to8_hold_ps 290.4, retime_setup_ps 736, retime_hold_ps 419.7 | works |
| des4to8 | fs | word_errors 0, checked_bits 113, des4to8_setup_ps 317.1, des4to8_hold_ps 238.2, retime_setup_ps 717.2, retime_hold_ps 442.1 | works |
| des4to8_half | ff_low_hot | word_errors 0, checked_bits 105, des4to8_setup_ps 738.8, des4to8_hold_ps 703.9, retime_setup_ps 1698, retime_hold_ps 671.8 | works |
| des4to8_half | ss_bcs | word_errors 0, checked_bits 105, des4to8_setup_ps 703, des4to8_hold_ps 623.3, retime_setup_ps 1658, retime_hold_ps 696.2 | works |
| des4to8_half | ff_wcs | word_errors 0, checked_bits 105, des4to8_setup_ps 752.3, des4to8_hold_ps 706.5, retime_setup_ps 1800, retime_hold_ps 565 | works |
| des4to8_half | sf | word_errors 0, checked_bits 105, des4to8_setup_ps 728.8, des4to8_hold_ps 690.5, retime_setup_ps 1584, retime_hold_ps 764 | works |
| des4to8_half | fs | word_errors 0, checked_bits 105, des4to8_setup_ps 716.8, des4to8_hold_ps 637, retime_setup_ps 1574, retime_hold_ps 789.3 | works |
| ser8to4 | ff_low_hot | errors 0, rank1_errors 0, bits 72, setup_ps 1131, hold_ps 459.3 | works |
| ser8to4 | ss_bcs | errors 0, rank1_errors 0, bits 72, setup_ps 840.4, hold_ps 733.3 | works |
| ser8to4 | ff_wcs | errors 0, rank1_errors 0, bits 72, setup_ps 1259, hold_ps 332.5 | works |
| ser8to4 | sf | errors 0, rank1_errors 0, bits 72, setup_ps 1032, hold_ps 552.4 | works |
| ser8to4 | fs | errors 0, rank1_errors 0, bits 72, setup_ps 1004, hold_ps 577.7 | works |
| farclk | ff_low_hot | code 3, offset_ps 2.008, code_half 4, offset_half_ps 1.543, replica_eye_mv 574.1, replica_eye_half_mv 606.1 | works |
| farclk | ss_bcs | code 5, offset_ps -0.4157, code_half 6, offset_half_ps 6.324, replica_eye_mv 568.8, replica_eye_half_mv 579.5 | works |
| farclk | ff_wcs | code 4, offset_ps 2.335, code_half 3, offset_half_ps -4.772, replica_eye_mv 525.4, replica_eye_half_mv 584.8 | works |
| farclk | sf | code 5, offset_ps 4.872, code_half 5, offset_half_ps -0.5135, replica_eye_mv 522.4, replica_eye_half_mv 560.8 | works |
| farclk | fs | code 4, offset_ps 2.719, code_half 5, offset_half_ps 5.03, replica_eye_mv 532.1, replica_eye_half_mv 556.7 | works |
| farclk_split | split_hl_slow_cold | code 6, offset_ps 0.09444, code_half 5, offset_half_ps -6.952, replica_eye_mv 519.2, replica_eye_half_mv 557 | works |
| farclk_split | split_lh_slow_cold | code 5, offset_ps -1.947, code_half 5, offset_half_ps 4.496, replica_eye_mv 525.4, replica_eye_half_mv 572.4 | works |
| farclk_split | split_hl_fast_hot | code 3, offset_ps 1.782, code_half 4, offset_half_ps -0.03056, replica_eye_mv 576.3, replica_eye_half_mv 604.9 | works |
| farclk_split | split_lh_fast_hot | code 2, offset_ps -1.245, code_half 3, offset_half_ps -0.5205, replica_eye_mv 571.8, replica_eye_half_mv 613.3 | works |

Every other run works. The smallest margins against a row are the driver's swing of 541.6 mVppd at
ff_wcs (row 500 mVppd, bound at slow only), the deskew's largest step of 15.06 ps at
slow_cold and 15.21 ps at split_hl_slow_cold (row 16 ps), des4to8's hold of 225.3 ps at ss_bcs
against its sampling window (full rate, ideal clocks), and
the second-stage demux12 hold of 128 ps at ss_bcs (row 100 ps). The centring code at full rate is 2 at
split_lh_fast_hot, the lowest that its row allows, as at the locked fast_hot corner.

## Failing cases

| bench, corner | figure | limit | twin or nearest locked run | cause |
|---|---|---|---|---|
| bias, fs | all eight settling times, 31.3 to 35.6 ns | 30 ns (bias_settle and siblings) | fast_hot 28.3 ns worst | VBN overshoots by 5 to 25 % after EN and decays with about 18 ns |
| bias, ff_low_hot | settle_ns 33.2, settle_lane_ns 33.4, settle_far_ns 32.4, settle_far_lane_ns 32.6 | 30 ns | fast_hot 28.3 ns worst | VBN overshoots by 10 % (far die 14 %) after EN and only the amplifier pulls it back |
| bias, ss_bcs | settle_half_ns 30.04, settle_lane_half_ns 30.36 | 30 ns | slow 26.8 ns worst | not traced |

The bias cases are in doc/notes/bias-settling-crossed-corners.md. At ff_low_hot and fs (runs of a
copy of the bench that writes the waveforms) the overshoot follows the reference string, whose current runs about a third high for the first few
nanoseconds after EN. The trim boost's threshold follows the same string, so both boosts drive the
line past its final level. No cell was changed, because the cure lies in the reference branch and
would need the lane, idle and bias benches again at every locked corner.

The bias case of the earlier crossed run, 33.9 ns from power-up at ss_bcs, is gone on the present
block, which settles there in 13.2 ns from power-up and misses only the two half-rate rows of the near die, by 0.04 and 0.36 ns.

The deskew and deskew_split rows are later runs, on the far clock tree with its loads at the rsil
rating and the regraded deskew units of commit 470744a, with the deskew bench that starts its clock
high and sweeps the codes in one run after the bias has settled (note "rx_ck1250tree: loads at the
rsil rating, and the deskew step"). The crossed rows come from `make crossed CROSSED_ARGS="--bench
deskew"` and its split twin, and the slow_cold and fast_hot rows from `signoff sim
signoff/spalatch.toml deskew` at commit 6f92860 of the same branch. The earlier failure at
ss_high_cold (17.08 ps at codes 8, 11 and 12) came from the bench's balanced start, which left the
deskew's cross-coupled chains midway at some codes, and from the measurement before the deskew's
bias had settled. On the new bench the largest step is 14.58 ps there and 15.21 ps at
split_hl_slow_cold.

## Runs that did not run

Every run started. benches/demux.sp's transient operating point failed at ff_wcs on the cells of
ec8ed68 (gmin and source stepping and the supply ramp, last on the pad diode of PAD_P); on the cells
of bade9a4, with the first stage's output caps in demux12_hold, it starts there and the bench works.
The cause of the earlier failure was not traced further.
