Design review findings
======================

The plan was reviewed once before design work, by reading and hand calculation, and fixed. The
table keeps each finding with the test or run that covers it in this repository. A finding whose
part is not built yet says so, and its row stays in ``signoff/pending`` until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With a 0.5 V clock common mode the latch tail top falls to about 0 V at the clock crossing
       at slow_cold, so the tail current collapses at the hand-over.
     - serious
     - dV = 0.55 V, clock CM 0.70 to 0.75 V from the common-mode rsil of ``mcml_ckbuf``.
     - ``benches/latch_tail.sp`` prints ``tail_share`` (tail current at the crossing over its settled
       value), run at slow_cold (0.913) and typ (0.947), in the datasheet's block bench table; the lane's
       PRBS rows.
   * - R2
     - The far die's EN, RST and HALF could only come from logic on the forwarded clock, which stops
       in idle, so the far die never wakes.
     - serious
     - EN, HALF and mode reach the analog from each die's register block on its host bus clock.
     - The logic bench's ``idle_wake`` and ``clock_held_off`` cases (each die's EN from its own
       register block) and the ``wake`` row on the model at every corner, all passing in the sign-off
       run of commit bade9a4; the ``idle_power`` row at fast_hot (R38).
   * - R3
     - Wake counted one bias settling and a slow slip search, about 48 word clocks against 32.
     - serious
     - Both dies' EN at once, 12-word guard, 8-word preamble, 16 rotations compared at once.
     - The ``wake`` row on the model at every corner (27 to 31 word clocks in the sign-off run of
       commit bade9a4), whose bias settling comes from the block runs; rows ``bias_settle`` to
       ``bias_settle_far_lane_half`` on ``benches/bias.sp``.
   * - R4
     - A lane whose eye is closed passes offset calibration, fails every deskew code, and empties
       the slice's common window.
     - serious
     - Pass map per lane, a failed lane is left out.
     - The logic bench's ``failed_lane`` case (lane 3's eye closed by the model: it times out, is
       gated, and the other seven carry data) and ``offset_unreachable`` case, both passing in the
       sign-off run of commit bade9a4.
   * - R5
     - The two dies' schedules have no common start, so the far die's last offset check falls into
       the PRBS15 phase.
     - serious
     - Schedule starts with the forwarded clock, 16-word guard per phase.
     - The logic bench's ``far_delay_20ns``, ``far_delay_45ns`` and ``far_delay_70ns`` cases (the far
       die starting 20 to 70 ns after the near die), all passing in the sign-off run of commit
       bade9a4.
   * - R6
     - Word alignment on PRBS7 ends on an arbitrary slip.
     - serious
     - Preamble word with 16 distinct rotations.
     - The logic bench's ``word_order_every_slip`` case (all 16 initial slips through
       ``rx_gearbox``) and the word compare after training and after every wake in ``cold_training``
       and ``idle_wake``, all passing in the sign-off run of commit bade9a4.
   * - R7
     - Both second-stage demux12 cells on one CK625r sample within tens of ps of their own input
       transition.
     - serious
     - The QE cell is clocked from one ``mcml_div2`` latch, the QO cell from the other.
     - Rows ``demux2_setup`` and ``demux2_hold`` on the lane deck's own waveforms, whose cells are
       clocked from ``rx_ck625tree`` leaves a and b; ``benches/demux.sp`` for design work.
   * - R8
     - The eye is wider than the deskew range, so every code passes.
     - serious
     - Search at two offset-DAC thresholds, model with measured path delays, IB-starved extra delay.
     - The logic bench's ``eye_shift_plus60`` and ``eye_shift_minus60`` cases on the model, which
       carries the delay table that ``benches/deskew.sp`` measures and the far path delays of its
       block runs. Both pass since the search takes the early ends of its windows at full rate
       (``doc/notes/logic-deskew-flat-eye.md``, attempt 3).
   * - R9
     - A DAC fed from the reference current gives only 35 to 38 mV at fast and slow_cold.
     - minor
     - DAC unit a fixed fraction of the rx_amp tail.
     - Row ``offset_trim_range`` on ``benches/rxoffset.sp`` at every corner (74.7 to 85.7 mV in the
       sign-off run of commit bade9a4); rows ``offset_residual`` and ``offset_before_trim`` over 30
       fixed-seed mismatch samples.
   * - R10
     - The first entry into half speed loads reset-value codes.
     - minor
     - Both code sets trained at start-up.
     - The logic bench's ``half_speed`` and ``random_mode_switches`` cases, both passing in the
       sign-off run of commit bade9a4.
   * - R11
     - A divider latch cannot drive the 0.3 pF of sixteen cells at 625 MHz.
     - minor
     - CMOS trees for CK625 and CK625r.
     - ``benches/clktree.sp`` prints ``slew_ps`` at the farthest load of every tree.
   * - R12
     - The replica took Q without the I tree's delay, so the forwarded clock left 60 to 100 ps early.
     - minor
     - ``tx_qbranch`` copies one I-tree leaf, TX trees loaded by seven lanes.
     - The lane prints ``clock_offset_ps`` at the TX pad; ``benches/clktree.sp`` prints ``skew_ps``
       of every tree.
   * - R13
     - Rank 2 samples before CK625 moves, leaving 60 to 125 ps of setup at slow.
     - minor
     - CK625 from the divider latch that toggles on rank 2's capturing edge.
     - ``benches/muxtree.sp`` prints ``setup_ps`` and ``hold_ps`` at slow and fast.
   * - R14
     - The clock pair couples about 19 mV into its neighbour at the sampling phase.
     - minor
     - VSS shields beside the clock pair, the clock as a third aggressor.
     - ``benches/channel.sp`` prints ``clk_coupling_db``.
   * - R15
     - The CPU table left out the lane's own block runs and the fault reruns.
     - minor
     - Table corrected.
     - The lane prints its own ``cpu_s``; the README records it with the CI time.

Second review
-------------

A second reading of the plan found four more cases. They are kept here with what covers them. None of
them was simulated in that reading; the runs named below are this project's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - The far die's lane logic runs on the forwarded clock, so it never sees EN fall before its clock
       stops. After wake its dividers may restart in another phase while the logic still believes it
       is aligned, and words stay rotated.
     - A realign flag in the far die's logic, set asynchronously by EN low and cleared only when the
       preamble is found; the model draws new divider phases at every wake.
     - The logic bench's ``realign_random_phase`` case (eight wakes with a new far divider phase
       drawn by the model at each start) and ``word_order_every_slip`` (all 16 slips through
       ``rx_gearbox``), both passing in Icarus; the fault ``tests/faults/realign_not_set_by_en.patch``.
   * - C2
     - With the forwarded clock held off, the clock pad shows about zero differential, and a latch-pair
       divider with a balanced clock free-runs, so the far die can start its schedule early.
     - Park the forwarded clock at a full static differential level, hold the far divider in RST from
       the host bus until bias and that level are present, then start the clock.
     - ``benches/div2.sp`` shows the divider free-running at 1.7 to 3.1 GHz on a balanced clock with
       RST low and standing still with RST high (``selfosc_mhz``). The lane holds both dividers in
       RST until its clocks run. The host holds each divider in reset for the SETTLE register's
       count after EN, and the logic bench's ``clock_held_off`` case passes in Icarus.
   * - C3
     - At half speed the UI is 800 ps but the far clock delay stays near its full-speed value, so the
       latches sample near the data transitions, and halving IB makes the steps too coarse.
     - Halve the bias of the fixed delay stages only, and give the model delays measured at HALF = 1.
     - A run of ``benches/deskew.sp`` at typ with IB halved gave 186 ps of range and steps of 6.7 to
       16.8 ps with 55 ps between rising and falling delays, so halving IB is confirmed unusable.
       IB now stays fixed, and each lane's data path carries a replica of the far clock path
       (``rx_replica``) that halves with it. ``benches/farclk.sp`` centres the clock within 7.0 ps
       at half speed at every corner (rows ``centring_code_half`` and ``centring_offset_half``).
   * - C4
     - The offset DAC reaches only about 60 mV of a 175 mV eye, so the deskew search at its thresholds
       sees windows wider than the deskew range and ends off centre.
     - A coarse DAC range used only by the search, with the threshold stepped outwards until a few
       codes pass.
     - No cell took the coarse range (R48), and it is gone. ``rtl/deskew_search`` steps the offset
       code itself, which leaves the eye wider than the deskew range at every threshold, so the
       search returns code 7.

Third review: the first lane
----------------------------

The first transistor lane was read as a design review (netlists, the deskew sweep at each corner,
the block benches' margins, the supply currents, the CPU of the sign-off run), and the changed plan
was read once more by a reviewer who had no part in the change. The findings and what covers each
are below. Figures are schematic runs of the named bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - Far clock minus data at the first demux12 moved by 287 ps over the corners at deskew code 0,
       more than the deskew's range, so the best codes sat at the ends and 77 to 96 ps off centre.
     - serious
     - ``rx_replica`` in each lane's data path (R21).
     - ``benches/farclk.sp``, rows ``centring_code`` and ``centring_offset`` at every corner: codes
       2 to 6, within 5.9 ps of the eye centre in the sign-off run of commit bade9a4. The lane runs
       on the code that the logic trains on the model, 1.1 to 75 ps from the eye centre there.
   * - R17
     - I edge to rank-1 outputs through the CMOS CK625 tree: 466 to 885 ps, about 25 ps of hold at
       rank 2's latches at slow.
     - serious
     - CK625 in CML (``tx_ck625tree``), from the divider latch QA (see K2 and the datasheet's
       clocking section).
     - Rows ``rank2_setup`` and ``rank2_hold`` on the lane deck's own waveforms: at least 245 ps at
       every corner in the sign-off run of commit bade9a4.
   * - R18
     - The lane deck cost 45 CPU minutes at typ and CI used 225 CPU minutes.
     - serious
     - Settled start from an operating point, KLU, bench sources with raised-cosine edges, and
       change G (about 540 MOS devices fewer).
     - The lane prints ``cpu_s`` at every corner; CI prints the sign-off run's CPU minutes: 145.0,
       and 15.8 to 18.1 a lane corner, in the run of commit bade9a4 (``doc/notes/signoff-cpu.md``).
   * - R19
     - The near bias took 55 ns from power-up at slow_cold, so the lane had no figure there.
     - serious
     - A stronger follower and amplifier in ``bias``, a trim boost that finishes the charge, and a
       lane deck that starts from its operating point.
     - ``benches/bias.sp`` with each die's whole load, rows ``bias_settle`` to
       ``bias_settle_far_lane_half`` (at most 30 ns) and ``bias_light_load`` at every corner: 28.3 ns
       at worst (fast_hot). The lane runs at slow_cold.
   * - R20
     - 29.8 pJ/bit at typ, 0.7 % under the limit, and ``cml2cmos`` drew 0.5 to 0.85 mA in idle.
     - minor
     - Clock buffers of 16 units, a smaller divider buffer, selector, predriver and driver;
       ``cml2cmos`` with EN.
     - The ``energy`` row of the lane at typ; the ``idle_power`` row at fast_hot.
   * - R21
     - A copy of the fixed stages alone leaves the deskew's own delay unmatched, so no fixed delay
       works at both fast_hot and slow_cold, nor in half speed.
     - serious
     - The replica holds a copy of the deskew at code 8 on the same IB, one stage of each tree
       level and a clock buffer.
     - ``benches/farclk.sp`` in both modes at every corner (``centring_code_half``,
       ``centring_offset_half``), and the replica's data eye (458 to 609 mV).
   * - R22
     - A CML CK625 from the latch that toggles on the capture edge was expected to leave about 9 ps
       of hold at fast.
     - serious
     - Measured, the CML path after the divider is about 400 ps, not 55 ps, so that latch (QA) is
       the right one and the other (QB) left 44 ps of setup (see K2).
     - Rows ``rank2_setup`` and ``rank2_hold`` on the lane deck's own waveforms, at every corner.
   * - R23
     - The change added about 8.8 mW against 0.5 mW of headroom.
     - serious
     - Replica at a fraction of the current (1.05 mA at typ, against 0.8 mA planned), buffers sized
       to their load.
     - The ``energy`` row at typ.
   * - R24
     - At 7.3 CPU s a bit the lane alone exceeds the CPU budget.
     - serious
     - As R18; 2.7 CPU s a simulated bit at typ.
     - ``cpu_s`` at every corner.
   * - R25
     - des4to8's one sampling phase sat at most 200 ps from a transition.
     - serious
     - ``rx_retime``: four flip-flops on CK625r_a, so des4to8 sees two groups 800 ps apart (R47,
       see K1 and the datasheet's clocking section).
     - Rows ``des4to8_setup``, ``des4to8_hold`` and ``des4to8_order`` on the lane deck's own
       waveforms, and the half-rate rows of R47.
   * - R26
     - ``offset_dac`` steered its whole current into one output, so the output common mode fell
       0.10 V at full code (0.20 V in half speed) and starved the demux12 tails at slow_cold.
     - serious
     - Cleared DAC bits switch their current into the amplifier's tail, so the load current holds
       at every code.
     - ``benches/rxamp.sp`` at slow_cold: common-mode shift at full code 6.8 mV (2.2 mV in half
       speed), demux12 tail top 0.169 V; the ``rxoffset`` rows.
   * - R27
     - The deskew's CMOS outputs drove the CML tree root rail to rail, collapsing its tail through
       each edge.
     - serious
     - An rppd divider to VDD on each deskew output gives the root CML levels.
     - ``benches/deskew.sp`` at slow_cold: root tail dip 11.2 % against 36 % before.
   * - R28
     - The forwarded clock's predriver shared BAL with the data lane, and each BAL release dipped VBN
       by about 50 mV.
     - serious
     - BAL per data lane, never on the clock lane; BAL opens a switch between the predriver's tail
       and its input pair, so the tail gate stays on VBN.
     - ``benches/driver.sp`` prints ``vbn_dip_mv`` (0.35 to 0.63 mV); the logic bench's
       ``calibration_clock`` case.
   * - R29
     - The seven lanes' clock-buffer stand-ins put ungated tails straight on VBN.
     - minor
     - The stand-in copies the buffer's input pair, its 16 tail units and their local filter.
     - ``benches/lane_loads.spice`` in the lane deck.
   * - R30
     - The far word register was missing from the lane.
     - minor
     - The clock-pin load of eight kit flip-flops on the far word clock.
     - The lane deck.
   * - R31
     - The near word flip-flop used different CK625 edges in the lane and the block benches.
     - minor
     - The rising edge, from a ``cml2cmos`` on the CK625 tree's word tap, in every bench.
     - Rows ``rank1_setup`` and ``rank1_hold``, measured on the lane deck's own waveforms
       (``lane/margins.py``); ``benches/ser8to4.sp`` for design work.
   * - R32
     - Each die has its own supply, and the RX input common mode follows the near die's.
     - minor
     - None for ``rx_amp``; the split stays a crossed case.
     - The crossed-corner runs (``doc/crossed_corners.md``) with the dies' supplies at opposite
       ends for the deskew, offset, demux and far clock centring benches.

Reviews of the changes
----------------------

Two changes were each read once by a reviewer who had no part in them, given only the requirements
and the change.

Change G moved every current-mode cell's EN and HALF gating into the bias block of each die and one
switch a lane (``lane_gate``); ``cml2cmos`` gained EN. Change K is the clocking section of the
datasheet, which takes the near CK625 from QA and retimed the far QO bits with latches (flip-flops
since R47).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Closing a lane's switch while the other lanes run shares the empty branch's charge with the
       die's VBN, about 67 mV, and every running lane loses 30 to 45 % of its tail current for tens
       of bits.
     - serious
     - A lane switch changes only while its die's EN is low: the register block refuses a lane
       enable that would close a switch with EN high.
     - The logic bench's ``lane_switch_interlock`` and ``neighbours_stop_start`` cases.
   * - G2
     - A small CMOS switch sits in its dead zone near VBN = 0.6 V at ss, -40 C and 1.14 V, so the
       lane branch would lag the die's VBN by about 70 ns.
     - serious
     - Both switch devices are 128 um wide.
     - ``benches/bias.sp`` prints ``settle_lane_ns``: the branch settles 3.6 ns after the die's VBN
       at slow_cold.
   * - G3
     - A replica tail drain at VDD - 0.55 V would set more current than the cells' tails carry at
       0.2 to 0.3 V.
     - serious, if so
     - None needed: the replica's cascode holds its tail drain at 0.21 to 0.40 V (0.28 to 0.49 V at
       half current).
     - ``benches/bias.sp``; ``benches/latch_tail.sp`` prints the tail share at the clock crossing.
   * - K1
     - Idle gates the dividers, so each comes back in either state, and the far word boundary moves
       by two bits half the time after a wake.
     - serious
     - Already in the plan: ``rx_gearbox`` aligns on the preamble after every wake, and the far
       die's realign flag is set by EN low.
     - The logic bench's ``realign_random_phase`` and ``idle_wake`` cases; the model draws new
       divider phases at every start.
   * - K2
     - The section's delay figures did not say which stages the tree's 215 ps covers.
     - minor
     - The datasheet says root to leaves.
     - The datasheet's clocking section.

Fourth review: the trained lane
-------------------------------

The lane trained on the model (commit f7e0926) was read as a design review: a CI run in a fresh clone
with an empty HOME, the lane's waveforms at the five corners with the first demux12's internal clock
folded on the data at its latch input, the cells and the lane deck read as netlists before the 2:1
cell is drawn, and a trial of the stock flow on the far die's logic. A reviewer who had no part in
the change then read the changed plan with R33 to R40 and found R41 to R45. Simulated figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - The centring rows read ``benches/farclk.sp``, which tries all 16 codes and keeps the one
       nearest the eye centre, so they fail only when the whole range misses the centre. The lane
       runs on the codes that training chose (5, 11, 6, 5 and 7 at typ, slow, slow_cold, fast and
       fast_hot), where its own sampling offset was 9.2, 75.2, -1.1, 16.9 and 42.0 ps.
     - serious
     - The centring rows read the trained code: the lane's sampling offset at full rate and the
       far path's transistor run at the trained half-rate code. The code rows read the trained
       codes, and ``benches/farclk.sp`` stays for design work.
     - Rows ``centring_rise`` and ``centring_fall`` (the lane at the trained code, each clock edge
       against its own master's eye at the latch input), ``centring_half_rise`` and
       ``centring_half_fall`` (the far path's block runs at the trained half-rate code) and
       ``centring_code`` and ``centring_code_half`` (the trained codes). The code rows are met; the
       centring rows miss at slow (+67 and +55 ps in the lane, runs of commits accdbc8 and 007cc3d) and at half rate at typ, slow and
       fast_hot, and stand in ``signoff/pending`` after three recorded attempts (the note on the
       model's latch front end). The clock select that the third attempt needs was reviewed and
       has three blocking faults (doc/notes/centring-clock-select-review.md). ``benches/farclk.sp``
       left the sign-off run (``make farclk``).
   * - R34
     - The model decides on the pad eye. At the first demux12's latch input (``rx_replica``'s
       output) the eye at slow spreads its crossings over 112 ps (35 ps at typ) and is 0.72 UI open
       against 0.875 UI at the pad, and the trained clock sits 76 ps late of its centre, about 68 ps
       from the late edge. With the model's 3 ps rms jitter (21 ps at 1e-12) that leaves about
       0.24 UI of margin where the model reports 0.53 UI.
     - serious
     - The model's sampler sees the eye at the latch input, with the front end's data-dependent
       delay measured at the corner, and training searches that eye.
     - Rows ``margin_early_rise_agree`` to ``margin_late_fall_agree`` (worst 16.8 % at slow against
       20 %), and ``timing_margin`` from the model of the latch-input eye (0.54 UI at slow, where the
       pad-eye model gave 0.53).
   * - R35
     - The common-mode rsil of ``mcml_ckbuf`` is 0.5 um wide and carries the whole buffer tail,
       0.80 mA at typ and about 1.12 mA at fast, where the kit's PCell is rated at 2 mA/um (1.0 mA).
       The legs above it carry the same current for half of each period. Every 2:1 and first-stage
       demux12 cell holds this buffer.
     - serious
     - Every rsil within 2 mA/um with its peak current at fast, at the same resistance, before the
       cell is drawn.
     - The datasheet's resistor current table (``make rsil-table``, the lane deck at fast at both
       rates, on the cells of commit bacf3d7). No rsil is over its rating. rx_ck1250tree's loads
       carry 1.52 mA in 0.8 um (95 %), and the deskew units were regraded so that the largest step
       stays under 16 ps (deskew bench at the five corners and the crossed ones).
   * - R36
     - ``mcml_mux2`` puts no load on Y, and the lane deck none on the rank-1 to rank-2 nets, rank
       2's output or the replica's output. A cell with its resistors and filter caps is at least
       40 um on a side, so those nets run 40 to 60 um (5 to 7 fF a leg), and extraction covers
       only the cell's own wiring.
     - minor
     - About 10 fF a leg on those nets in the lane deck, as the 2:1 cell's bench loads Y.
     - 10 fF a leg in the lane deck on those nets, and the retiming rows ``rank1_setup`` to
       ``rank2_hold`` on the lane with the extracted cell (at least 267 ps at every corner).
   * - R37
     - The long rsil resistors are written as single devices of 60 to 218 um, lengthened by
       1.337 um for each contact head of a fold. The kit's rsil PCell has no bend parameter, so a
       folded resistor is drawn as straight segments joined in metal, and the kit's LVS merges
       series rsil by summing their lengths. A single lengthened device does not match the drawn
       segments.
     - minor
     - Each folded resistor is written as series rsil instances of the drawn segment, at the same
       total resistance.
     - LVS of the drawn ``mcml_mux2`` in ``signoff/mcml_mux2.toml`` (match), and the lane on its
       extraction.
   * - R38
     - The idle figure is the mean over 0.8 to 4 ns after an operating point with EN low. It was
       0.331 mW after a 1 us ramp and 0.435 mW after a 200 ns ramp. ``lane_gate`` ran its inverter
       from VBNI, which the bias block empties while EN is low, so the pull-down got no gate drive
       and each lane's VBN branch (about 11 pF) floated where the ramp left it.
     - serious
     - ``lane_gate``'s inverter runs from VDD, so the pull-down holds the branch at VSS in idle.
       Idle is read after two different operating-point ramps, which must agree within 5 %.
     - The idle bench at fast_hot prints the idle power after a 200 ns and a 50 ns ramp
       (``power_ramp_a_mw``, ``power_ramp_b_mw``), the worst as ``power_mw`` for the ``idle_power``
       row, and their spread as ``power_spread_pct``: 0.3198 and 0.3204 mW, 0.20 % apart, against
       0.435 and 0.534 mW (22.7 %) with the old cell (``signoff sim`` at fast_hot, see the note on
       the idle drive). Row ``idle_ramps_agree`` holds the spread within 5 %.
   * - R39
     - This table still said "not built yet" for R2 to R6, whose runs now pass.
     - minor
     - Each row names the run that covers it now.
     - This table.
   * - R40
     - The far die's word clock has a 3.2 ns period. The stock flow on ``far_top`` (19,966 cells
       after synthesis, 2,719 flip-flops, 0.31 mm2) left -6.6 ns of setup slack after placement at
       the slow corner, on ``deskew_search``'s result and the failed-lane registers. On two cores
       timing repair took 6 minutes in the clock tree and 13 in global routing, and detailed
       routing still had 8,095 violations after 50 minutes, when the trial was stopped. CI takes
       74 minutes on two cores without the flow, so the flow as it stands does not fit a two-core
       CI machine's 120 minutes.
     - serious
     - The search is sequential or pipelined, and each die's logic is counted before the flow.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route``. The search walks its pass maps a code
       a clock and far_top maps to 12,070 cells (``make logic-synth``). ``make flow`` closes
       near_top (0 violations, +0.675 ns setup at slow, +0.114 ns hold at fast, 17 CPU minutes), but
       far_top still misses setup by 1.50 ns after placement, so the flow bench is not yet in the
       sign-off run and the rows stand in ``signoff/pending``.
   * - R41
     - At half rate every code passes (an 800 ps UI against a 168 ps range), so the search's
       half-rate code stayed at 8 in the logic bench while the full-rate centre moved to codes 5, 3
       and 13. The far path's runs put the half-rate centre at codes 4, 6, 5, 3 and 3 over the
       corners, so code 8 sits 27 to 45 ps off, and a 20 ps row would fail with over 300 ps of
       margin left.
     - serious
     - The half-rate code follows from the full-rate code (the replica matches both modes, and the
       two modes' centres lie within one code at every corner), or a search reaches the half-rate
       eye's edges. The row stays at 20 ps.
     - Rows ``centring_half_rise`` and ``centring_half_fall``. The half-rate code follows the
       full-rate one, and the far path's block runs put the half-rate centre one to three codes
       above it at typ, slow and fast_hot, so the rows miss there and are listed.
   * - R42
     - demux12's two master latches sample on opposite edges of its internal clock. One figure for
       both hides duty-cycle error: a clock high for 370 ps and low for 430 ps whose mean crossing
       sits on the centre reads 0 ps while each master samples 30 ps off its own bits.
     - serious
     - Each edge is measured against the eye of its own master's bits, each within 20 ps, in both
       modes.
     - Rows ``centring_rise``, ``centring_fall``, ``centring_half_rise`` and
       ``centring_half_fall``; the lane's clock is high for 399.8 to 400.4 ps on average.
   * - R43
     - A small-signal response cannot stand for the front end. ``rx_replica`` limits and has
       hysteresis from its cross-coupled inverters, which is why offset calibration presets the
       code before each vote. At typ its eye is 549 mV at full rate and 590 mV at half rate while
       the pad's main cursor halves (288.5 to 146.8 mV), where a linear response would give about
       279 mV at half rate and keep no memory of the last decision.
     - serious
     - The model's front end is a comparator with the measured hysteresis on the pad signal plus
       trim, followed by a delay that depends on the bits before it, both measured at the corner.
     - The margin-agreement rows, with the model's comparator and run-length delay table.
   * - R44
     - Holding each margin within 20 % of its own value is tighter than a deskew step where the
       margin is small. At slow the late margin after jitter is about 47 ps, so 20 % is 9.4 ps,
       less than one step (12.0 to 14.5 ps).
     - minor
     - Each margin's difference is held within 20 % of the transistor eye width at the latch
       input, the specification's measure of eye width.
     - The margin-agreement rows, each difference in percent of the lane's eye width at the latch
       input.
   * - R45
     - The CPU baseline moves with the machine's load. The same sign-off run took 145.0 and 146.2
       CPU minutes in the project's runs and 135.3 in the review's, which leaves 5 to 15 of the 150
       minutes for the flow, DRC, LVS, the extracted lane and the model's new front-end runs. CI
       in a fresh clone pinned to two cores took 74 minutes (131.7 CPU minutes in sign-off).
     - minor
     - Each new item's CPU is measured before it is built, the far clock centring bench leaves the
       run, and CI on two cores stays within 100 minutes.
     - CI prints the CPU minutes of every configuration's sign-off run and their sum. The two-core
       run of commit 328d757 took 93 minutes in all, within the aim, and 176.4 CPU minutes in
       sign-off, over it. The two-core run of commit 6cc9208 took 59 minutes and 111.6 CPU minutes
       (doc/notes/signoff-cpu.md).
   * - R46
     - des4to8's inputs, wired R3, R2, S0, S1, put each far byte out of serial order, so no lane
       aligned. The benches took the best of eight orders.
     - serious
     - Wired in serial order (R0, R2, R1, R3 since R47).
     - Rows ``prbs_corners`` and ``des4to8_order``, read in serial order.
   * - R47
     - des4to8's A3 changed on the far word clock's edge at slow, at half rate inside its sampling
       window: S0 and S1 reached it on CML timing.
     - serious
     - ``rx_retime``: four flip-flops on CK625r_a.
     - Rows ``des4to8_setup``, ``des4to8_hold``, ``lane_half_*`` and ``des4to8_half_*``.
   * - R48
     - ``dac_coarse`` reached no cell, so the search's coarse thresholds existed only in the model.
     - minor
     - Coarse range removed. A degenerated rx_amp cut its gain fourfold, which changed the eye.
     - Row ``offset_threshold_agree``.
   * - R49
     - Deskew span and steps, and offset before trim, claimed more than their benches: deskew.sp
       runs at HALF = 0 only; rxoffset.sp holds no rx_replica.
     - minor
     - Both named so; half-rate steps given from the far path's runs.
     - Rows ``deskew_step`` and ``offset_before_trim``.
