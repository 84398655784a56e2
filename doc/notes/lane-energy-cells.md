# Lane energy: current-mode cells sized down

The first lane drew 62.1 mA at typ (29.8 pJ/bit), and the change to a CML CK625 tree and a replica of
the far clock path adds about 2.3 mA, against 56.25 mA for 27 pJ/bit. The cells were sized to their
loads as follows, each with the bench that checks it at every corner.

| change | saved at typ, mA | check |
|---|---|---|
| mcml_ckbuf 24 to 16 units, clock common mode raised (mcml_ckbuf-sizing.md) | 0.39 a cell, seven cells | benches/latch_tail.sp, benches/mux2.sp, benches/mux2half.sp |
| mcml_div2's clock buffer at 12 units, two dividers (8 units failed to divide at fast_hot) | 0.57 a divider | benches/div2.sp |
| mcml_mux2 selector 16 to 12 units | 0.17 a cell, four cells | benches/mux2.sp, benches/mux2half.sp |
| tx_itree and tx_qbranch stages 24 to 16 units | 2.15 | benches/clktree.sp |
| clk_rx_in output stage 12 to 8 units, two inputs | 0.20 an input | benches/clktree.sp |
| cml_predrv 40 to 24 units, two predrivers | 0.77 a predriver | benches/driver.sp |
| cml_driver 108 to 100 units, two drivers | 0.41 a driver | benches/driver.sp |

The bias block went the other way, from 0.44 to 0.77 mA a die, for its settling (bias-wake.md).
The tree stages' 20-80 % slew at the farthest leaf rose from 111 to 148 ps at typ and from 151 to
192 ps at slow, and the Q branch still follows the I tree within 3.4 ps. The driver's swing at slow
fell from 611 to 580 mVppd, and the predriver's cut alone cost nothing there (577 mVppd with 32
units, 580 with 24).
