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
  QE -> demux12 (CK625r_a) ; QO -> demux12 (CK625r_b) -> cml2cmos x4 -> rx_retime (QO bits onto CK625r_a)
      -> des4to8 -> rx_gearbox (RTL) -> word 16b
  pad_esd -> fclk_amp -> deskew (4b, CML out) -> rx_ck1250tree (CML, 8 lanes) -> mcml_div2 -> rx_ck625tree (CMOS)
  bias on each die: IREF -> VBN (every tail, EN and HALF) and IB (deskew, replicas); lane_gate a data lane
```

## Results

Figures are schematic simulations with estimated wire loads, or model runs with parameters from block
runs at the same corner; no block is drawn yet, so none comes from an extracted layout. Unless a row
names another run, every figure comes from the sign-off run of `signoff/spalatch.toml` made by
`.ci/run` in a fresh clone of commit bade9a4 with an empty HOME, which ended in SIGNOFF OPEN with
only the flow's rows and one fault open. What it did not meet is listed in `signoff/pending`.

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| PRBS7 errors through the channel, both aggressors switching (bits compared) | 0 | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | schematic |
| eye height at the RX pad, mV | >= 250 at slow | 536 | 543 | 523 | 516 | 570 | schematic |
| eye width at the RX pad, UI | >= 0.6 at slow | 0.970 | 0.875 | 0.975 | 0.973 | 0.945 | schematic |
| energy, one data lane and the whole clock path, pJ/bit | <= 30 at typ | 25.94 | 17.40 | 25.63 | 38.17 | 26.80 | schematic |
| model against transistors, eye height / width error, % | <= 20 | 2.5 / 1.8 | 1.5 / 7.1 | 2.8 / 2.1 | 1.6 / 1.3 | 1.9 / 0.3 | model and schematic |
| driver swing at the driver pad, mVppd | >= 500 at slow | | 577 | | | | schematic |
| offset after trim, 30 mismatch samples, mV | <= 10 | 1.93 | | | | | schematic |
| offset before trim, 30 samples, mV (stretch) | <= 40 | 6.79 | | | | | schematic |
| offset trim range each way, mV | >= 40 | 77.4 | 77.5 | 74.7 | 81.3 | 85.7 | schematic |
| deskew range, ps | >= 120 | 168.1 | 200.9 | 224.0 | 138.2 | 127.8 | schematic |
| largest / smallest deskew step, ps | <= 16 / >= 1 | 12.1 / 10.6 | 14.5 / 12.0 | 15.5 / 14.3 | 10.1 / 8.0 | 9.1 / 7.7 | schematic |
| idle power, EN low, clocks running, mW | <= 1.5 at fast_hot | | | | | 0.435 | schematic |
| 2:1 cell at half tail, 1.25 Gb/s, errors (bits) | 0 (>= 127) | 0 (156) | 0 (156) | 0 (156) | 0 (155) | 0 (156) | schematic |
| wake from idle to error-free words, word clocks | <= 32 | 28 | 31 | 28 | 27 | 30 | model |
| timing margin at 1e-12, UI (stretch) | >= 0.3 | 0.80 | 0.53 | 0.77 | 0.83 | 0.72 | model, 3 ps rms jitter stated, noise from .noise |
| logic bench failures (cases) | 0 (>= 7) | 0 (18) | | | | | model, Verilator, model/params/typ.txt |
| outputs unknown after reset | 0 | 0 | | | | | the same run, Icarus reset test |
| routed logic: violations, setup and hold slack | | | | | | | the flow is not built yet |

The project's own rows, held at every corner. The retiming margins are measured on the lane deck's
own waveforms (lane/margins.py) with the definitions of the block benches, which stay for design work.

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| setup / hold at rank 2's latches, ps | >= 100 | 465 / 325 | 342 / 431 | 484 / 304 | 547 / 245 | 437 / 347 | schematic, lane |
| setup / hold at rank 1's latches, ps | >= 100 | 1116 / 461 | 914 / 654 | 919 / 645 | 1251 / 336 | 1240 / 349 | schematic, lane |
| setup / hold at the second-stage demux12, ps | >= 100 | 383 / 389 | 522 / 211 | 497 / 270 | 287 / 499 | 323 / 447 | schematic, lane |
| setup / hold at des4to8 and its retiming, ps | >= 100 | 220 / 192 | 145 / 303 | 287 / 121 | 277 / 238 | 178 / 264 | schematic, lane |
| far word order errors (bits checked) | 0 | 0 (249) | 0 (249) | 0 (249) | 0 (249) | 0 (249) | schematic, lane |
| deskew code chosen, full / half rate | 2 to 13 | 4 / 4 | 6 / 6 | 6 / 5 | 3 / 3 | 2 / 3 | schematic, benches/farclk.sp |
| far clock against the eye centre, full / half rate, ps | within 20 | -1.5 / -0.6 | +5.9 / +5.7 | +0.7 / -6.3 | -1.0 / +1.7 | -2.0 / -2.9 | the same bench |
| bias settling after EN, worst of both dies, modes and lane branches, ns | <= 30 | 17.8 | 26.8 | 21.0 | 13.9 | 28.4 | schematic |

The lane bench makes the same block runs and model run as the model bench at its corner, trains the
slice with the logic on the model, and runs the transistor deck on the deskew code and lane 3's
offset code that the logic found (deskew codes 5, 11, 6, 5 and 7 and offset codes +1, 0, +1, +1 and
+1 at typ, slow, slow_cold, fast and fast_hot). At those codes the far clock sits 9.2, 75.2, -1.1,
16.9 and 42.0 ps from the transistor eye centre at the first demux12; the search takes the early end
of the top window of the model's flat-topped pad eye (doc/notes/logic-deskew-flat-eye.md). A
transient run proves no low error rate: ngspice's devices are silent in transient, and the count of
bits compared is given with every error figure.

The lane deck starts from an operating point ramped over 200 ns and costs about 3 CPU s a simulated
bit (about 2,170 MOS devices). With its block runs and the model, the lane bench took 15.8 to 18.1
CPU minutes a corner. CI prints the sign-off run's CPU minutes: 145.0 (8610 s user, 92 s system,
33 minutes on 8 cores) in the run of commit bade9a4 (doc/notes/signoff-cpu.md). The idle power rose
from 0.331 mW, with the 1 us ramp, to 0.435 mW with the 200 ns ramp; the cause was not traced.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with
`venv`, GNU make, Icarus Verilog 13, Verilator 5, Yosys with read_slang, and `signoff`, the project's
sign-off command. On a fresh machine:

```
make lane            # Python environment, then the transistor lane at the typical corner
make test            # the project's tests
```

`make lane CORNER=slow` runs another corner, `make bench NGSPICE_DECK=benches/deskew.sp CORNER=fast`
runs one block bench, `make logic` runs the logic bench around the model, `make model CORNER=typ` the
block runs and the model, and `make crossed` the block benches at the crossed corners
(doc/crossed_corners.md). `make layout` draws the 2:1 cell (build/layout/mcml_mux2.gds), extracts it
and merges its parallel fingers for simulation, `make rsil-table` measures every rsil's peak current
at the fast corner against the kit's rating, and `make farclk CORNER=slow` runs the far clock bench,
which picks its own best deskew code and shows only that the range reaches the eye centre.
`make lane-standin` runs the lane deck on behavioural stand-ins of every block (standin/), a check of
the bench itself that is never signed off; it stops at present at the lane's word clock check.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it installed. Two configurations
are signed off: `signoff/mcml_mux2.toml` holds the drawn 2:1 cell to the kit's DRC deck, an LVS match
and its PRBS row on the extracted netlist, and `signoff/spalatch.toml` runs every bench of the slice at
the five corners of the locked limits and holds each figure to the specification. The last line of
`signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) builds everything
from source, runs the tests, draws and extracts the 2:1 cell, runs `signoff run` on each configuration,
prints the CPU minutes of each and their sum, and prints `signoff/pending`.

The configurations plant six deliberate test bugs (tests/faults/), each a patch applied to a copy of
the project: MODE left out of the register reset (the reset test must count unknown outputs), the far
realign flag no longer set by EN low (the logic bench), the bias block's hold capacitor drawn ten
times too large (the model's wake row), its start-up follower drawn at a tenth of its width and the
lane switch drawn at a tenth of its width (the bias bench's lane settling row), and in the 2:1 cell's
layout the slave latch's clock pair crossed at the spine (LVS). The start-up follower is not caught,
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
| model/ | the real-number model, its parameter extraction, budget and bench |
| standin/ | behavioural stand-ins of the blocks, for `make lane-standin` only |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tests of the measurement code, the channel and the runners; tests/cases holds their inputs, tests/faults the deliberate test bugs |
| tools/ | ngspice runner for one deck at one corner, the crossed-corner runner, the rsil current table and the finger merge of the extracted cell |
| doc/ | datasheet, design review, channel, crossed corners, design notes, plots |
