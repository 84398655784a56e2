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
     - Not built yet: the logic bench's idle and wake case and the ``idle_power`` row (pending).
   * - R3
     - Wake counted one bias settling and a slow slip search, about 48 word clocks against 32.
     - serious
     - Both dies' EN at once, 12-word guard, 8-word preamble, 16 rotations compared at once.
     - Not built yet: the ``wake`` row on the model (pending). ``benches/bias.sp`` prints the bias
       settling time that the model will take.
   * - R4
     - A lane whose eye is closed passes offset calibration, fails every deskew code, and empties
       the slice's common window.
     - serious
     - Pass map per lane, a failed lane is left out.
     - Not built yet: the logic bench's failed-lane case (pending).
   * - R5
     - The two dies' schedules have no common start, so the far die's last offset check falls into
       the PRBS15 phase.
     - serious
     - Schedule starts with the forwarded clock, 16-word guard per phase.
     - Not built yet: the logic bench with fixed-seed far-die start delays (pending).
   * - R6
     - Word alignment on PRBS7 ends on an arbitrary slip.
     - serious
     - Preamble word with 16 distinct rotations.
     - Not built yet: the logic bench's word-order check after training and wake (pending).
   * - R7
     - Both second-stage demux12 cells on one CK625r sample within tens of ps of their own input
       transition.
     - serious
     - The QE cell is clocked from one ``mcml_div2`` latch, the QO cell from the other.
     - ``benches/demux.sp`` prints ``setup_ps`` and ``hold_ps`` of each second-stage cell; the lane
       deck clocks them from ``rx_ck625tree`` leaves a and b; the lane's PRBS rows.
   * - R8
     - The eye is wider than the deskew range, so every code passes.
     - serious
     - Search at two offset-DAC thresholds, model with measured path delays, IB-starved extra delay.
     - Not built yet: the model case with a displaced eye centre (pending). ``benches/deskew.sp``
       writes the delay table the model will take.
   * - R9
     - A DAC fed from the reference current gives only 35 to 38 mV at fast and slow_cold.
     - minor
     - DAC unit a fixed fraction of the rx_amp tail.
     - ``benches/rxamp.sp`` prints ``trim_range_mv`` at every corner. The ``offset_trim_range`` row
       needs the mismatch bench (pending).
   * - R10
     - The first entry into half speed loads reset-value codes.
     - minor
     - Both code sets trained at start-up.
     - Not built yet: the logic bench's half-speed case (pending).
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
     - Not built yet: comes with the logic and the model (``review_far_realign`` in
       ``signoff/pending``).
   * - C2
     - With the forwarded clock held off, the clock pad shows about zero differential, and a latch-pair
       divider with a balanced clock free-runs, so the far die can start its schedule early.
     - Park the forwarded clock at a full static differential level, hold the far divider in RST from
       the host bus until bias and that level are present, then start the clock.
     - ``benches/div2.sp`` shows the divider free-running at 1.7 to 3.1 GHz on a balanced clock with
       RST low and standing still with RST high (``selfosc_mhz``). The lane holds both dividers in
       RST until its clocks run. The host sequence comes with the logic (``review_clock_hold_off``).
   * - C3
     - At half speed the UI is 800 ps but the far clock delay stays near its full-speed value, so the
       latches sample near the data transitions, and halving IB makes the steps too coarse.
     - Halve the bias of the fixed delay stages only, and give the model delays measured at HALF = 1.
     - A run of ``benches/deskew.sp`` at typ with IB halved gave 186 ps of range and steps of 6.7 to
       16.8 ps with 55 ps between rising and falling delays, so halving IB is confirmed unusable. The
       fix is not built (``review_half_speed_delay``).
   * - C4
     - The offset DAC reaches only about 60 mV of a 175 mV eye, so the deskew search at its thresholds
       sees windows wider than the deskew range and ends off centre.
     - A coarse DAC range used only by the search, with the threshold stepped outwards until a few
       codes pass.
     - Not built yet: comes with the logic and the model (``review_deskew_search_range``).
