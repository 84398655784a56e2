# Selector tail collapsed at the clock crossing at slow_cold

The first selector had 32 um clock devices at 0.8 mA and was clocked by a 0.8 mA clock buffer that
drove the four clock pairs with slow edges. At slow_cold the selector's tail top fell to 0.09 V at
every clock crossing, the output dipped by 0.15 V there and the differential eye closed to 0.77 V
(benches/mux2.sp, slow_cold, schematic). The clock devices were widened to 40 um, so they run at
the latch's current density at the crossing, and the clock buffer was raised to 1.2 mA with its
loads scaled down to keep its levels. With the latch fixes and a quiet VBN the tail top at the
crossing is 0.14 V and the eye is 1.05 V at slow_cold. The selector holds no state, so the
remaining dip only shapes the bit edges.
