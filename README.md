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
`.ci/run` in a fresh clone of commit 7dedb57 (the last full run). What it did not meet is listed in
`signoff/pending`.

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| PRBS7 errors through the channel, both aggressors switching (bits compared) | 0 | 0 (256) | 0 (256) | 0 (256) | 0 (256) | 0 (256) | schematic |
| eye height at the RX pad, mV | >= 250 at slow | 536 | 542 | 523 | 516 | 570 | schematic |
| eye width at the RX pad, UI | >= 0.6 at slow | 0.970 | 0.875 | 0.975 | 0.973 | 0.945 | schematic |
| energy, one data lane and the whole clock path, pJ/bit | <= 30 at typ | 27.13 | 18.16 | 26.83 | 39.94 | 27.98 | schematic |
| model against transistors, eye height / width error, % | <= 20 | 2.4 / 1.8 | 1.5 / 7.1 | 2.8 / 2.1 | 1.6 / 1.3 | 1.9 / 0.3 | model and schematic |
| driver swing at the driver pad, mVppd | >= 500 at slow | | 577 | | | | schematic |
| offset after trim, 30 mismatch samples, mV | <= 10 | 1.93 | | | | | schematic |
| offset before trim, 30 samples, mV (stretch) | <= 40 | 6.79 | | | | | schematic |
| offset trim range each way, mV | >= 40 | 77.4 | 77.5 | 74.7 | 81.3 | 85.7 | schematic |
| deskew range, ps | >= 120 | 168.3 | 200.9 | 224.1 | 138.4 | 128.0 | schematic |
| largest / smallest deskew step, ps | <= 16 / >= 1 | 12.0 / 10.6 | 14.5 / 12.0 | 15.6 / 14.2 | 10.0 / 8.3 | 9.1 / 7.8 | schematic |
| idle power, EN low, clocks running, mW | <= 1.5 at fast_hot | | | | | 0.344 | schematic |
| 2:1 cell at half tail, 1.25 Gb/s, errors (bits) | 0 (>= 127) | 0 | 0 | 0 | 0 (155) | 0 | schematic |
| wake from idle to error-free words, word clocks | <= 32 | 29 | 31 | 29 | 28 | 31 | model |
| timing margin at 1e-12, UI (stretch) | >= 0.3 | 0.70 | 0.70 | 0.75 | 0.69 | 0.72 | model, 3 ps rms jitter stated, 0.3 to 0.4 mV noise from .noise |
| logic bench failures (cases) | 0 (>= 7) | 2 (18) | | | | | model, `signoff sim ... logic` in Icarus on commit 39319f0; no value in the full run (see below) |
| outputs unknown after reset | 0 | 0 | | | | | the same run, Icarus reset test |
| routed logic: violations, setup and hold slack | | | | | | | the flow is not built yet |

The project's own rows, held at every corner:

| row | limit | typ | slow | slow_cold | fast | fast_hot | source |
|---|---|---|---|---|---|---|---|
| setup / hold at rank 2's latches, ps | >= 100 | 460 / 330 | 334 / 451 | 480 / 315 | 544 / 250 | 432 / 347 | schematic |
| setup / hold at rank 1's latches, ps | >= 100 | 1091 / 491 | 877 / 697 | 884 / 686 | 1233 / 359 | 1219 / 372 | schematic |
| setup / hold at the second-stage demux12, ps | >= 100 | 469 / 301 | 649 / 98 | 585 / 177 | 345 / 440 | 405 / 363 | schematic; fast from `make bench` on commit 57ef005 |
| setup / hold at des4to8 and its retiming, ps | >= 100 | 292 / 217 | 247 / 232 | 339 / 144 | 321 / 273 | 265 / 260 | schematic |
| deskew code chosen, full / half rate | 2 to 13 | 4 / 4 | 6 / 6 | 6 / 5 | 3 / 3 | 2 / 3 | schematic, `signoff sim ... farclk` on commits 39319f0 (typ) and 2ef8c32 |
| far clock against the eye centre, full / half rate, ps | within 20 | -1.7 / +1.6 | +6.7 / +3.8 | +1.7 / -9.8 | -0.7 / +1.9 | -3.1 / -4.2 | the same runs |
| bias settling after EN, worst of both dies, modes and lane branches, ns | <= 30 | 17.8 | 26.8 | 21.0 | 13.8 | 28.3 | schematic |

The lane bench makes the same block runs and model run as the model bench at its corner, trains the
slice with the logic on the model, and runs the transistor deck on the deskew code and lane 3's
offset code that the logic found (deskew codes 8, 6, 8, 8 and 7 and offset codes +11, +3, -2, +3 and
-2 at typ, slow, slow_cold, fast and fast_hot). A transient run proves no low error rate: ngspice's
devices are silent in transient, and the count of bits compared is given with every error figure.

In that run three benches gave no value, and they are mended in the commits after it: the centring
bench still passed EN to rx_amp, the logic bench did not read the sign-off netlist (it now takes the
model's parameters from block runs on it), and the demux bench's operating point failed at fast. The
second-stage demux12 hold at slow (98 ps) misses its row and is listed in `signoff/pending`.

The lane deck starts from its operating point and costs about 3 CPU s a simulated bit (about 2,170 MOS
devices), against 7.3 s a bit in the first lane. With its block runs and the model, the lane bench
took 22 to 25 CPU minutes a corner in that run. CI prints the sign-off run's CPU minutes.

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
(doc/crossed_corners.md). `make lane-standin` runs the lane deck on behavioural stand-ins of every
block (standin/), a check of the bench itself that is never signed off.

## Sign-off

`signoff run signoff/spalatch.toml` runs every bench of the configuration at the five corners of the
locked limits and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the
sign-off, prints the sign-off run's CPU minutes, and prints `signoff/pending`.

The configuration plants five deliberate test bugs (tests/faults/), each a patch applied to a copy of
the project: MODE left out of the register reset (the reset test must count unknown outputs), the far
realign flag no longer set by EN low (the logic bench), and three slips in the bias block and its lane
switch aimed at the model's wake row. In the full run of commit 7dedb57 the lane switch drawn at a
tenth of its width and the hold capacitor drawn ten times too large were caught (on a patched copy
the model bench at typ extracted 118 ns of bias settling against 26 ns clean). The start-up follower
drawn at a tenth of its width was not caught, and the realign slip cannot be caught while the logic
bench has its listed misses; both are listed in `signoff/pending`. MODE out of the reset gave 16
unknown outputs on a patched copy; in that run the logic bench gave no value, so it was first judged
in the commits after it.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| channel/ | channel generator, the generated ladder, its pulse-response code |
| benches/ | plain ngspice decks: the lane and the block benches |
| lane/ | the lane bench's stimulus, bit compare, eye and energy measurements |
| rtl/ | the logic of both dies, synthesisable SystemVerilog |
| tb/ | the logic bench around the model, and the reset test |
| model/ | the real-number model, its parameter extraction, budget and bench |
| standin/ | behavioural stand-ins of the blocks, for `make lane-standin` only |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tests of the measurement code, the channel and the runners; tests/cases holds their inputs, tests/faults the deliberate test bugs |
| tools/ | ngspice runner for one deck at one corner, and the crossed-corner runner |
| doc/ | datasheet, design review, channel, crossed corners, design notes, plots |
