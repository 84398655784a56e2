# rsil loads over the kit's current rating at fast

The kit rates rsil at 2 mA for each um of width. The CML loads were drawn 0.5 um wide, sized for
their resistance alone. At fast the bias sets about 1.44 times the typical unit current (IREF 1.1
times, rppd and rsil low and cold), so a load that carries its whole tail for half of each period
carries about 80 uA a unit. A fast-corner lane run of tools/rsil_current.py (full rate, 24 ns after
the operating point, schematic, commit dbfc2cc) found 43 of the lane's 388 rsil placements over
the rating:

| cell | resistor | peak at fast, mA | at 0.5 um |
|---|---|---|---|
| tx_itree, tx_qbranch (16 units a stage) | xloadp, xloadn | 1.28 | over |
| tx_ck625tree (16 and 20 units) | xloadp, xloadn | 1.61 | over |
| rx_ck1250tree (20 units) | xloadp, xloadn | 1.53 | over |
| rx_amp | XRp, XRn | 1.45 | over |
| mcml_div2, divider_latch | xrmp | 1.14 | over |
| mcml_ckbuf | xrcm, xrmp, xrmn | 1.24 | over |

The divider latch's peak comes from the reset, not from dividing: RST sinks 1.5 times a latch tail
through the QA_P and QB_P legs, on top of the latch's own tail. Dividing, each leg carries 0.63 mA.

The first five were widened at the same resistance. The new length is found from the resistance
with the heads taken off (9 ohm um / w a pair) and the body at 7 ohm/sq over w + 0.02 um, which
reproduces the old resistance within 0.03 % at typ and 0.3 % at fast in a DC check of both devices.
The tree stages' loads are 0.05 um wide a unit (0.8 um at 16 units, 1.0 um at 20), rx_amp's loads
0.9 um and the divider latches' main loads 0.7 um. mcml_ckbuf is resized with the 2:1 cell's
layout, so its three rows stay over in the datasheet's table until then.

The wider loads add some capacitance at the outputs. In the block benches at typ the I tree's
delay grew by 1.8 ps and its slew by 1.6 ps, rx_amp's bandwidth fell from 2.60 to 2.56 GHz (1.46 to
1.41 GHz at half rate), and the divider's QA delay grew by 2.2 ps. The datasheet's section on
resistor current lists every figure before and after.
