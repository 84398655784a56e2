# Flow: the stock OpenROAD flow on the logic

flow/run.py takes each die's logic (rtl/files.f) through the kit's stock flow, from synthesis with the
slang front end to the final report, and reads the flow's own reports. Each die has its own config.mk
and SDC under flow/, and both include flow/common.mk. The work folders are build/flow/DIE.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not the typical one |
| HOLD_SLACK_MARGIN | 0.05 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 40, 0.60 | 60 and 0.70 gave more first-pass violations, 35 and 0.45 too |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | cut pin access from 156 to 41 CPU seconds |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | see the pin violation below |
| MAKE_TRACKS (flow/tracks.tcl) | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, so port budgets follow it, then timing is repaired |
| SKIP_INCREMENTAL_REPAIR, REPORT_CLOCK_SKEW | 1, 0 | global routing found nothing to repair in the first trial |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1 sg13g2_fill_2, flow/fill.tcl | no decaps, placed ahead of the detailed router |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/antenna.tcl | the fillers come out for each antenna repair after routing (see below) |
| POST_FINAL_REPORT_TCL | flow/corners.tcl | worst setup and hold slack at each corner, in 6_corners.rpt |

The SDC holds the clocks at their periods (host_clk 6.4 ns, ck312 and fck312 3.2 ns, the far bus_clk
6.2 ns as the logic bench runs it), a 5 % derate early and late on cells and nets, and 30 % of each
period outside the ports, counted from the clock's mean arrival at its registers. Every crossing
between a die's two clocks is held to 3.2 ns without clock latency and has no hold check. Only the
resets of the fast domain are false paths, because the RTL releases them only while that clock is
stopped.

## Figures

The script prints `name = number` lines. route_violations is the detailed router's DRC count plus
the antenna checker's violating nets, summed over the dies, and setup_slack_ns and hold_slack_ns are
the worst over both dies and both corners. Each die adds its cells after synthesis, flip-flops, core
area, its slack at each corner and the CPU seconds of each step (user plus system of the flow's
processes).

Every figure below comes from the flow on the synthesised netlist of commit 44d8fb0's RTL, with
parasitics from the flow's own extraction after routing (placement estimates where the run stopped at
placement). Runs were pinned to cores 4 to 7 of a machine that other jobs shared, which inflates CPU
seconds by an unknown amount.

### near_top

| run | settings | route violations | setup slow / fast (ns) | hold slow / fast (ns) |
|---|---|---|---|---|
| trial 1 | first settings, no cell padding, pins on all edges | 0 after 31 passes | 0.623 / 1.972 | 0.273 / 0.114 |
| trial C | cell padding, pins north and south, no repair after global routing | 0 after 4 passes | 0.675 / 1.929 | 0.270 / 0.114 |
| final | as trial C, no IR drop analysis, antenna repair by flow/antenna.tcl | 0 after 4 passes | 0.675 / 1.929 | 0.270 / 0.114 |

near_top has 3,470 cells after synthesis, 833 of them flip-flops, in a core of 184,114 um2.

| step | trial 1, CPU s (4 cores) | trial C, CPU s (2 cores) | final, CPU s (2 cores) |
|---|---|---|---|
| synthesis | 20.9 | 19.0 | 21.2 |
| floorplan | 21.7 | 18.4 | 20.2 |
| placement | 148.9 | 121.2 | 84.9 |
| clock tree | 30.5 | 25.9 | 37.0 |
| routing | 1,379.6 | 844.4 | 846.6 |
| final report | 31.9 | not recorded | 26.4 |
| total | 1,633.5 | | 1,036.2 |

Trial 1's and the final figures come from the script, trial C's from /usr/bin/time around each make
step. The final settings without flow/antenna.tcl gave the same results for 1,047.1 CPU seconds. The
detailed router takes most of the flow. In trial 1 its pin access took 156 CPU seconds, its first
three passes 268, 229 and 197, and 27 more passes of 3 to 5 seconds each chased one violation. In
trial C pin access took 41 seconds and the first four passes 233, 239, 167 and 56. Global routing
took 149 CPU seconds in trial 1 and 70 in trial C without its repair.

near_top alone costs 17.3 CPU minutes, 12 of them in the detailed router, whose passes take about 4
CPU minutes each on 4,055 nets. Congestion does not explain it, because global routing fills only a
quarter of Metal2 and Metal3 and almost none of Metal4 and Metal5. Thread counts, the router's layer
range and its pin-access options were not tried.

### far_top

far_top on commit 44d8fb0's RTL has 20,499 cells after synthesis, 2,719 of them flip-flops, and was
run through placement only (`python -m flow.run --die far_top --through place`), in 21 and 14
minutes of wall time.

| run | synthesis | floorplan | placement | total CPU s | setup slack after placement (ns) |
|---|---|---|---|---|---|
| first settings, 4 cores | 109.3 | 192.1 | 423.5 | 724.9 | -7.806 |
| final settings, 2 cores | 114.3 | 203.2 | 343.5 | 661.1 | -7.989 |

In the final run the worst path starts at registers.lane_enable[5] and ends at search.failed[2]
through deskew_search, a bus_clk to fck312 crossing held to 3.2 ns (-7.99 ns). The bus_clk group
misses by 1.19 ns from error_sync[47] to bus_read_data[0], through the Gray-to-binary conversion of
the error counts and the register read. The floorplan step, mostly its timing repair against
-13.6 ns on wire-load estimates, took 192 to 203 CPU seconds.

far_top on main's RTL at commit 4086a29, after the search was made sequential, was run the same way
(final settings, 4 cores, this branch's flow/ beside a copy of that commit's rtl/). It has 15,562
cells after synthesis, 2,808 of them flip-flops, in a core of 674,057 um2, and took 74.9, 72.9 and
483.6 CPU seconds for synthesis, floorplan and placement (631.4 in all). Its worst setup slack after
placement is -1.50 ns at slow, from calibration.value to the offset_code outputs, whose budget
outside is 30 % of 3.2 ns. The bus_clk group misses by 1.27 ns from bus_address to bus_read_data,
a path through the register read that spends 60 % of 6.2 ns outside, and far_half to far_lane_en
misses the crossing bound by 0.44 ns. Timing repair after the clock tree has not been run on it.

## Failures

- The first near_top route left one Metal3 spacing violation between VDD and ck312 at the east edge
  for 27 passes. The platform's ring lies on TopMetal1 within 1.3 um of the die edge, and its via
  stacks to every Metal1 rail carry Metal3 pads. The pin placer had put ck312 on Metal3 beside one of
  them. Pins now go on the north and south edges, where the ring has no stacks.
- A denser placement (CORE_UTILIZATION 60, PLACE_DENSITY 0.70) raised the first pass from 1,052 to
  1,562 violations and took longer per pass, and a sparser one (35, 0.45) gave 1,385. Those trials
  were stopped after one or two passes.
- Placing the fillers after routing instead of before it gave the same violation counts pass for
  pass, so the fillers cost the router nothing.
- Trial E (trial C's settings with GPL_TIMING_DRIVEN and GPL_ROUTABILITY_DRIVEN at 0) cost more, not
  less: 198 CPU seconds of placement against 81, and 881 in the detailed router against 710. Its
  route then crashed. The router left one antenna violation, the flow's own repair inserted a diode
  and its detailed placement found no free site (DPL-0036), because the fillers, placed before
  routing, fill every site. The flow's repair after routing is now skipped, and flow/antenna.tcl
  removes the fillers, repairs, puts the fillers back and routes again, up to
  MAX_REPAIR_ANTENNAS_ITER_DRT times. On trial E's global route it inserted one diode, and the second
  route cleared 3 violations in 2 passes (119 seconds of wall time) and left no antenna violation.
- far_top misses setup by 8.0 ns at placement, on the deskew search and the far register read path.
  With the sequential deskew search (note "Logic: cells and depth of the far die's logic") it
  synthesises to 15,562 cells in the flow's mapping and still misses by 1.50 ns at placement at slow,
  from the calibration's value to the offset_code outputs. The bus read path (bus_address to
  bus_read_data) is a combinational register read and misses by 1.19 to 1.27 ns with 60 % of the
  6.2 ns bus period outside the die, and far_half drives far_lane_en across the two clock domains
  (-0.44 ns). The design review's trial of the whole flow on the earlier far_top (R40) had not
  finished detailed routing after 50 minutes. The flow bench is therefore not yet in
  signoff/spalatch.toml: it would spend its time-out on far_top and add about 17 CPU minutes for
  near_top to a sign-off run that was then over its CPU budget. Its rows stand in signoff/pending.
