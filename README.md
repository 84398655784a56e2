# Spalatch

Spalatch is a die-to-die data slice for chiplets on a silicon interposer. A slice carries eight data
lanes at 2.5 Gb/s and one forwarded 1.25 GHz half-rate clock over 4 mm of redistribution-layer wiring,
in IHP SG13G2 1.2 V CMOS (sg13_lv MOS, rsil loads, cap_cmim). The transmitter is built around the
reduced-latch MCML 2:1 multiplexer, in which one input is retimed by a single master latch and the
other by a master-slave pair, so that the 4:1 tree fits its clock-under-data stacks into 1.2 V.

```
near die
  word 8b @312.5M (kit flip-flops) -> ser8to4 (CMOS) -4 x 625M-> mux2 x2 (rank 1, CK625)
      -2 x 1.25G-> mux2 (rank 2, I) -2.5G-> cml_predrv -> cml_driver -> pad_esd -> channel
  I 1.25G -> clk_rx_in -> tx_itree (CML, 8 lanes) ; I -> mcml_div2 -> tx_ck625tree (CMOS) -> /2 -> 312.5M
  Q 1.25G -> clk_rx_in -> tx_qbranch -> mux2 replica (D1=1, D2=0) -> cml_predrv -> cml_driver -> pad_esd
interposer (channel/channel.spice)
  victim, aggressor pair on each side, clock pair between VSS shields, 4 mm
far die
  pad_esd -> rx_amp (offset_dac) -> demux12 (CK1250r) -> QE, QO
  QE -> demux12 (CK625r_a) ; QO -> demux12 (CK625r_b) -> cml2cmos x4 -> des4to8 -> word 8b @312.5M
  pad_esd -> fclk_amp -> deskew (4b) -> rx_ck1250tree (CML, 8 lanes) -> mcml_div2 -> rx_ck625tree (CMOS)
  bias on each die: IREF -> VBN (every tail), IB (deskew)
```

## Results

All figures come from schematic simulation with estimated wire loads, in the sign-off run of
`signoff/spalatch.toml` on this revision (no block is drawn yet, and the model is not built). The
lane bench prints its figures at each corner; "met" means the locked limit holds.

| row | limit | typ | slow | slow_cold | fast | fast_hot | status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, lane, both aggressors switching | 0 | 0 of 264 | 0 of 264 | no value | 0 of 264 | 0 of 264 | met at typ; open at slow_cold |
| eye height at the RX pad | >= 250 mV at slow | 556 | 476 | | 556 | 568 | met on the schematic |
| eye width at the RX pad | >= 0.6 UI at slow | 0.98 | 0.92 | | 0.99 | 0.98 | met on the schematic |
| energy, one data lane and the whole clock path | <= 30 pJ/bit at typ | 29.8 | 19.4 | | 43.9 | 29.5 | met |
| driver swing at the driver pad (`driver`) | >= 500 mVppd at slow | | 611 | | | | met |
| 2:1 cell at half tail, 1.25 Gb/s (`mux2half`) | 0 errors, >= 127 bits | 0 of 155 | 0 of 156 | 0 of 155 | 0 of 155 | 0 of 156 | met |
| deskew range, code 0 to 15 (`deskew`) | >= 120 ps | 161 | 192 | 212 | 130 | 121 | met |
| largest deskew step | <= 16 ps | 12.4 | 15.0 | 15.9 | 9.5 | 8.8 | met |
| smallest deskew step | >= 1 ps | 8.7 | 9.8 | 11.7 | 7.4 | 7.0 | met |
| forwarded clock against the data eye centre, TX pad | | -2.8 ps | -2.5 ps | | -2.5 ps | -1.6 ps | |
| clock against the eye centre at the first demux12 | | -82 ps | -7 ps | | +33 ps | +93 ps | |
| deskew code chosen by the sweep | | 15 | 5 | 8 | 0 | 0 | |

At slow_cold the near bias settles from the cold start of the run only after about 55 ns, so the
near word clock starts 27 ns later than the word sources expect, and the lane bench stops on its own
word clock check rather than compare misaligned words. Offset trim, idle power, wake, the model's
agreement, the logic and its flow are not built yet. Every open row, with its reason, is in
`signoff/pending`.

The lane bench costs about 45 CPU minutes at typ (2,680 s in the sign-off run; about 2,600 PSP
devices and 25,000 time points in a run of `make lane`), far over the 10 minutes planned, and the
deskew sweep before it adds about 5 minutes. A whole sign-off run takes about 50 minutes on 8 cores, because the five corners of the
lane run side by side.

The lane bench runs one data lane and both dies' clock paths on transistors, with both aggressor
pairs switching. Until the training logic and the model exist, the offset code is 0 and the deskew
code is chosen at the corner by a sweep of the code on the far die (benches/rxtiming.sp, see the
datasheet). A transient run
proves no low error rate: ngspice's devices are silent in transient, and the count of bits compared
is given with every error figure.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with
`venv`, GNU make, and `signoff`, the project's sign-off command. On a fresh machine:

```
make lane            # Python environment, then the transistor lane at the typical corner
make test            # the project's tests
```

`make lane CORNER=slow` runs another corner, `make bench NGSPICE_DECK=benches/deskew.sp CORNER=fast`
runs one block bench, and `make lane-standin` runs the same lane deck on behavioural stand-ins of every
block (standin/), a check of the bench itself that is never signed off.

## Sign-off

`signoff run signoff/spalatch.toml` runs every bench of the configuration at the five corners of the
locked limits and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the
sign-off, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| channel/ | channel generator, the generated ladder, its pulse-response code |
| benches/ | plain ngspice decks: the lane and the block benches |
| lane/ | the lane bench's stimulus, bit compare, eye and energy measurements |
| standin/ | behavioural stand-ins of the blocks, for `make lane-standin` only |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tests of the measurement code and the channel; tests/cases holds their decks |
| tools/ | ngspice runner for one deck at one corner |
| doc/ | datasheet, design review, channel, design notes, plots |
