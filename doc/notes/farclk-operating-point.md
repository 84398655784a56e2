# farclk bench: operating point after the bias change

With the bias block that takes HALF, the centring bench's operating point failed at typ (gmin and
source stepping both failed, with the first complaint at a pad diode). The bias block alone
converges. The bench now sets rshunt to 1 Gohm, which adds about 1 nA to a node at 1.2 V and lets
the operating point converge at every corner, so the bench starts settled and needs no power-up
ramp.
