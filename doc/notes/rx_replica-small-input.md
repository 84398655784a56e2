# rx_replica: dead band on small inputs

rx_replica (a copy of the far clock path at mid code) sits between rx_amp and the first demux12. In
the extraction's sampler run (model/decks/latch.sp, typ, schematic, with the farclk cells merged) the
replica's output does not move at all for an alternating input below about 32 mV at its input. From
32 to 64 mV every decision comes out one bit late, because the replica's delay grows by about a UI
near its threshold, and only from about 70 mV on are the decisions right at the clock phase that
suits a full swing. latch_sens_mv rises from 15 mV (demux12 alone) to 72 mV at typ and 102 mV at
slow_cold, about 31 mV and 41 mV at the pad with rx_amp's gain of 2.3 and 2.5.

Cause: the replica's front end is the deskew's CML-to-CMOS converter with its starved inverter
chains, which is built for a full CML swing. rx_amp saturates on a full eye, so in normal operation
the replica only sees small inputs near a crossing, where the band turns into data-dependent delay.

Fix (for the replica's owner): give the replica's input stage enough gain, or take the data delay from
a linear copy, if the model's margin needs the smaller band. The extraction reports the band as it is.

A slow ramp through the same deck (typ, schematic, 2 mV/ns at rx_amp's output) shows that part of the
band is static. The path switches to ones at +24.7 mV on the way up and back to zeros at -24.7 mV on
the way down, so it holds its last decision through a hysteresis of 24.7 mV (10.8 mV at the pad), which
comes from the replica's cross-coupled inverter pairs. A held input beyond it is decided correctly at
any level, so the 72 mV figure applies to a bit that follows an opposite one, not to a static input.
The extraction reports both (latch_sens_mv and latch_hyst_mv), and the model uses both
(model-sampler-hysteresis.md).
