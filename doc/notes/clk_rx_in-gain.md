# clk_rx_in gain at the small input

The first version used 8 um input devices in both stages. At 400 mVppd the first stage had a gain of about 1.8, and at slow_cold and fast the output stage did not switch fully (0.27 V and 0.37 V of swing instead of 0.55 V, development bias). The first-stage pair was widened to 16 um, which gives full swing from 400 mVppd at all five corners with the bias block.
