# Model extraction: pulse run's operating point at slow

At slow the pulse run (model/decks/pulse.sp) found no operating point. Dynamic and true gmin
stepping and source stepping failed, every node went to NaN, and the transient op that followed
stopped with a time step too small at a pad's ESD diode. The stepped solves also drive the replica's
rppd resistors past their model's vmax. KLU or gmin at 1e-10 each got through by the transient op
after the same failed steps.

The deck now skips the stepping and finds its operating point with the transient op from the start
(`optran 1 0 0 5e-10 1e-6 1e-6`), as the lane deck does. At typ the pulses agree with the stepped
operating point to 1e-5 V.
