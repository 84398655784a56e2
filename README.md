# Spalatch

Spalatch is a die-to-die data slice for chiplets on a silicon interposer. A slice carries eight data
lanes at 2.5 Gb/s and one forwarded 1.25 GHz half-rate clock over 4 mm of redistribution-layer wiring,
in IHP SG13G2 1.2 V CMOS (sg13_lv MOS, rsil loads, cap_cmim), with a 1.25 Gb/s half-speed mode and an
idle state. The transmitter is built around the reduced-latch MCML 2:1 multiplexer, in which one input
is retimed by a single master latch and the other by a master-slave pair, so that the 4:1 tree fits
its clock-under-data stacks into 1.2 V. Logic on each die (SystemVerilog) trains the slice on a
real-number model of its analog parts, and the transistor lane runs on what it found.

```
near die
  host word 16b @156.25M -> tx_gearbox (RTL) -8b @312.5M-> ser8to4 (CMOS) -4 x 625M-> mux2 x2 (rank 1, CK625)
      -2 x 1.25G-> mux2 (rank 2, I) -2.5G-> cml_predrv (BAL) -> cml_driver -> pad_esd -> channel
  I 1.25G -> clk_rx_in -> tx_itree (CML, 8 lanes) ; I -> mcml_div2 QA -> tx_ck625tree (CML, 16 cells)
      -> cml2cmos -> /2 -> 312.5M word clock
  Q 1.25G -> clk_rx_in -> tx_qbranch -> mux2 replica (D1=1, D2=0) -> cml_predrv -> cml_driver -> pad_esd
interposer (channel/channel.spice)
  victim, aggressor pair on each side, clock pair between VSS shields, 4 mm
far die
  pad_esd -> rx_amp (offset_dac) -> rx_replica (copy of the far clock path) -> demux12 (CK1250r) -> QE, QO
  QE -> demux12 (CK625r_a) ; QO -> demux12 (CK625r_b) -> cml2cmos x4 -> rx_retime (4 flip-flops on CK625r_a)
      -> des4to8 -> rx_gearbox (RTL) -> word 16b
  pad_esd -> fclk_amp -> deskew (4b, CML out) -> rx_ck1250tree (CML, 8 lanes) -> mcml_div2 -> rx_ck625tree (CMOS)
  bias on each die: IREF -> VBN (every tail, EN and HALF) and IB (deskew, replicas); lane_gate a data lane
```

## Results

The 2:1 cell is drawn (layout/mux2.py) and every bench that uses it simulates its extraction, so the
lane's PRBS, eye, energy and retiming figures come from the schematic of every other block with the
extracted 2:1 cell (source "extracted cell" below). Other figures are schematic simulations with
estimated wire loads, or model runs with parameters from block runs at the same corner. Unless a row
names another run, every figure comes from the sign-off runs made by `bash .ci/run` in a fresh clone
of commit 449cfe0 with an empty HOME (eight cores, 115.2 CPU minutes of sign-off runs).
`signoff/mcml_mux2.toml` ended in SIGNOFF PASS there, and `signoff/spalatch.toml` ended in SIGNOFF
OPEN, every failure listed in `signoff/pending`: the flow's rows (the flow bench is not yet in the
run), the four centring rows, the logic bench's two eye-shift cases and the start-up follower fault,
which was not caught. The slice's other five faults and the drawn cell's layout fault were caught.
The rows marked "lane run" come from that run's lane bench at the five corners, which at slow also
runs the deck in half-speed mode (HALF = 1 on both dies, I and Q at 625 MHz, 128 bits) on the
half-rate codes of the same training.

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| PRBS7 errors through the channel, both aggressors switching (bits compared) | 0 | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | extracted cell, lane run |
| eye height at the RX pad, mV | >= 250 at slow | 535.6 | 536.3 | 521.1 | 516.3 | 569.8 | extracted cell, lane run |
| eye width at the RX pad, UI | >= 0.6 at slow | 0.958 | 0.897 | 0.963 | 0.968 | 0.932 | extracted cell, lane run |
| energy, one data lane and the whole clock path, pJ/bit | <= 30 at typ | 25.96 | 17.40 | 25.64 | 38.20 | 26.83 | extracted cell, lane run |
| model against transistors, eye height / width error, % | <= 20 | 2.4 / 0.5 | 0.4 / 4.5 | 2.4 / 0.8 | 1.6 / 0.8 | 1.9 / 1.6 | model and extracted cell, lane run |
| driver swing at the driver pad, settled levels, mVppd | >= 500 at slow |  | 556.2 |  |  |  | schematic |
| rx_amp's input offset after trim, 30 mismatch samples, mV | <= 10 | 1.96 |  |  |  |  | schematic |
| rx_amp's input offset before trim, without rx_replica's, 30 mismatch samples, mV (stretch) | <= 40 | 7.17 |  |  |  |  | schematic |
| offset trim range each way, mV | >= 40 | 77.4 | 77.5 | 74.7 | 81.3 | 85.7 | schematic |
| deskew range at full rate (HALF = 0), ps | >= 120 | 167.2 | 201.6 | 222.4 | 135.8 | 126.2 | schematic |
| largest / smallest deskew step at full rate (HALF = 0), ps | <= 16 / >= 1 | 11.8 / 10.8 | 14.2 / 12.4 | 15.1 / 14.6 | 9.5 / 8.1 | 8.8 / 7.8 | schematic |
| idle power, EN low, clocks running, mW | <= 1.5 at fast_hot |  |  |  |  | 0.323 | schematic |
| drawn 2:1 cell at full tail, PRBS7 at 2.5 Gb/s, errors (bits) | 0 (>= 127) | 0 (139) | 0 (139) | 0 (139) | 0 (139) | 0 (139) | extracted cell, signoff/mcml_mux2.toml |
| 2:1 cell at half tail, 1.25 Gb/s, errors (bits) | 0 (>= 127) | 0 (156) | 0 (155) | 0 (156) | 0 (156) | 0 (156) | extracted cell |
| wake from idle to error-free words, word clocks | <= 32 | 28 | 31 | 28 | 27 | 31 | model |
| wake at typ with the bias block run made again (short wake bench), word clocks | <= 32 | 28 |  |  |  |  | model |
| timing margin at 1e-12, UI (stretch) | >= 0.3 | 0.71 | 0.73 | 0.74 | 0.71 | 0.70 | model of the latch-input eye, 3 ps rms jitter stated, noise from .noise |
| model against transistors, rx_amp's threshold at offset codes +-31, both modes, worst, % | <= 5 | 0.15 | 0.15 | 0.18 | 0.18 | 0.24 | schematic, bench rxthreshold |
| logic bench failures (cases) | 0 (>= 7) | 0 (16) | | | | | model, Verilator, model/params/typ.txt |
| logic bench, eye centre moved 60 ps either way: failures (cases) | 0 | **2 (2)** | | | | | the same, bench logic_eye |
| outputs unknown after reset | 0 | 0 | | | | | the same run, Icarus reset test |
| routed logic, near_top: violations, setup slack at slow, hold slack at fast | 0, >= 0, >= 0 | 0, +0.675 ns, +0.114 ns | | | | | stock flow, `make flow` on the RTL of commit 44d8fb0, outside the sign-off run |
| routed logic, far_top | 0, >= 0, >= 0 | setup -1.50 ns after placement, not routed | | | | | the same, on the present RTL; missed, in `signoff/pending` |

The offset rows come from benches/rxoffset.sp, which holds rx_amp with offset_dac and no rx_replica,
and the deskew rows from benches/deskew.sp at full rate; the deskew's steps are larger at half rate
(doc/datasheet.md, Far clock and data paths).

The project's own rows, held at every corner. The retiming margins and the centring are measured on
the lane deck's own waveforms (lane/margins.py, lane/eye.py). The centring rows read each clock edge
of the first demux12 against the eye of its own master's bits at the latch input (rx_replica's
output), at the code that training chose on the model.

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| setup / hold at rank 2's latches, ps | >= 100 | 430 / 356 | 293 / 478 | 451 / 333 | 523 / 267 | 400 / 381 | extracted cell, lane run |
| setup / hold at rank 1's latches, ps | >= 100 | 1118 / 459 | 922 / 648 | 919 / 645 | 1250 / 338 | 1244 / 346 | extracted cell, lane run |
| setup / hold at the second-stage demux12, ps | >= 100 | 389 / 385 | 530 / 205 | 502 / 265 | 291 / 496 | 328 / 443 | extracted cell, lane run |
| setup / hold at the retiming flip-flops, des4to8 (against its sampling window) and the word register, ps | >= 100 | 311 / 280 | 279 / 250 | 276 / 237 | 338 / 244 | 338 / 330 | extracted cell, lane run |
| far word order errors, register bit k read as serial bit k (bits checked) | 0 | 0 (249) | 0 (249) | 0 (249) | 0 (249) | 0 (249) | extracted cell, lane run |
| half rate: PRBS7 errors (bits compared) | 0 |  | 0 (128) |  |  |  | extracted cell, lane run, HALF = 1 |
| half rate: setup / hold at the retiming flip-flops, des4to8 and the word register, ps | >= 100 |  | 678 / 650 |  |  |  | extracted cell, lane run, HALF = 1 |
| far deserialiser at half rate: des4to8 input setup / hold, ps | >= 100 | 731 / 661 | 705 / 621 | 706 / 609 | 752 / 708 | 747 / 719 | benches/des4to8_half.sp, schematic |
| the same: word register errors (bits checked) | 0 | 0 (105) | 0 (105) | 0 (105) | 0 (105) | 0 (105) | the same |
| deskew code that training chose, full / half rate | 2 to 13 | 7 / 7 | 7 / 7 | 7 / 7 | 7 / 7 | 7 / 7 | model bench |
| rising / falling clock edge against its eye centre at the latch input, full rate, ps | within 20 | **+37.5 / +32.2** | **+25.1** / +12.9 | **+20.5** / +17.3 | **+37.4 / +38.7** | **+43.3 / +39.8** | extracted cell, lane run |
| the same at half rate, on the far path's block runs, ps | within 20 | +16.0 / +9.9 | **-21.7 / -23.1** | +9.1 / +12.7 | **+24.0 / +26.2** | -0.9 / +1.0 | schematic block runs, model bench |
| model against transistors, early / late timing margin at the latch input, worst edge, % of the eye width | <= 20 | 3.0 / 5.0 | 1.0 / 17.5 | 2.7 / 3.9 | 2.0 / 3.4 | 1.8 / 9.6 | model and extracted cell, lane run |
| eye width at the latch input, rising / falling edge's bits, ps |  | 360 / 367 | 284 / 308 | 349 / 355 | 381 / 378 | 337 / 353 | extracted cell, lane run |
| idle power after a 200 ns and a 50 ns operating-point ramp, spread, % | <= 5 at fast_hot |  |  |  |  | 0.27 | schematic |
| bias settling after EN, worst of both dies, modes and lane branches, ns | <= 30 | 17.8 | 26.8 | 21.0 | 13.9 | 28.4 | schematic |

Figures in bold miss their row and stand in `signoff/pending`. The offset DAC reaches 75 to 86 mV at
the pad, where the latch-input eye is still wider than the deskew range, so the deskew search finds
every code passing at every threshold and returns code 7 at every corner. The clock's place then rests
on the replica path's match at mid code. A coarse offset range in rx_amp was tried and left out
(doc/notes/deskew-coarse-range.md); earlier attempts on the search's rule are recorded in
doc/notes/model-latch-front-end.md. A transient run
proves no low error rate: ngspice's devices are silent in transient, and the count of bits compared is
given with every error figure.

The lane deck holds about 2,240 MOS devices and the four extracted 2:1 cells, and starts from an
operating point ramped over 200 ns. In the two-core run of commit 6cc9208 (`taskset -c 0,1 bash
.ci/run` in a fresh clone with an empty HOME, made beside a six-core run on the machine's other
cores) the lane bench took 10.5 to 12.6 CPU minutes a corner with its block runs and the model (20.7
at slow, with the half-rate deck), the sign-off runs took 111.6 CPU minutes in all (1.0 for the drawn
cell, 110.6 for the slice), and the whole of `.ci/run` took 59 minutes. Both are within the 150 CPU
minutes and the 100 minutes that CI aims at on two cores. The same kind of run took 180.4 CPU minutes
on commit 591dd4c under other load of the machine, so the margin depends on the machine
(doc/notes/signoff-cpu.md).

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with
`venv`, GNU make, Icarus Verilog 13, Verilator 5, Yosys with read_slang, and `signoff`, the project's
sign-off command. On a fresh machine:

```
make lane            # Python environment, then the transistor lane at the typical corner
make test            # the project's tests
```

`make lane CORNER=slow` runs another corner (at slow, as in the sign-off run, the half-rate deck follows the full-rate one), `make bench NGSPICE_DECK=benches/deskew.sp CORNER=fast`
runs one block bench, `make logic` runs the logic bench around the model, `make model CORNER=typ` the
block runs and the model, and `make crossed` the block benches at the crossed corners
(doc/crossed_corners.md). `make layout` draws the 2:1 cell (build/layout/mcml_mux2.gds), extracts it
and merges its parallel fingers for simulation, `make model-tb` builds the training testbench once for the benches
(each uses it only when its own sources are unchanged), `make rsil-table` measures every rsil's peak current
at the fast corner against the kit's rating, and `make farclk CORNER=slow` runs the far clock bench,
which picks its own best deskew code and shows only that the range reaches the eye centre.
`make flow` takes each die's logic through the stock OpenROAD flow (flow/, build/flow/), and
`make lane-standin` runs the lane deck on behavioural stand-ins of every block (standin/), a check of
the bench itself that is never signed off (about 20 minutes at typ, because the kit's flip-flops and
the clock loads stay on transistors). `make lane` prints each stage on standard error as it starts
(the block runs, training on the model, the model's eye runs and the transistor deck with its
simulated time), and its figures on standard output. `make logic-synth` maps each die's logic to the
kit's cells and prints the cell and flip-flop counts.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it installed. Two configurations
are signed off: `signoff/mcml_mux2.toml` holds the drawn 2:1 cell to the kit's DRC deck, an LVS match
and its PRBS row on the extracted netlist, and `signoff/spalatch.toml` runs every bench of the slice at
the five corners of the locked limits and holds each figure to the specification. The last line of
`signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) builds everything
from source, runs the tests, draws and extracts the 2:1 cell, runs `signoff run` on each configuration,
prints the CPU minutes of each and their sum, and prints `signoff/pending`.

The configurations plant seven deliberate test bugs (tests/faults/), each a patch applied to a copy
of the project: MODE left out of the register reset (the reset test must count unknown outputs), the
far realign flag no longer set by EN low (the logic bench), the bias block's hold capacitor drawn ten
times too large (the model's wake at typ with the bias block run made again, row wake_typ of the
short wake bench), its start-up follower drawn at a tenth of its width and the lane switch drawn at
a tenth of its width (the bias bench's lane settling row), the driver's tail drawn at m=10 for m=100
(the driver swing row at slow), and in the 2:1 cell's layout the slave latch's clock pair crossed at
the spine (LVS). The start-up follower is not caught,
because the trim boost finishes the charge, and is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| channel/ | channel generator, the generated ladder, its pulse-response code |
| layout/ | the klayout.db script that draws the 2:1 cell |
| benches/ | plain ngspice decks: the lane and the block benches |
| lane/ | the lane bench's stimulus, bit compare, eye and energy measurements |
| rtl/ | the logic of both dies, synthesisable SystemVerilog |
| tb/ | the logic bench around the model, and the reset test |
| flow/ | the stock OpenROAD flow script, each die's config.mk and SDC, and the flow's hook scripts |
| model/ | the real-number model, its parameter extraction, budget and bench |
| standin/ | behavioural stand-ins of the blocks, for `make lane-standin` only |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tests of the measurement code, the channel and the runners; tests/cases holds their inputs, tests/faults the deliberate test bugs |
| tools/ | ngspice runner for one deck at one corner, the crossed-corner runner, the rsil current table and the finger merge of the extracted cell |
| doc/ | datasheet, design review, channel, crossed corners, design notes, plots |
