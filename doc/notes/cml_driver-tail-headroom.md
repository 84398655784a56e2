# Driver tail squeezed by a narrow input pair at slow_cold

The first driver had 60 um input devices. At slow_cold they needed about 0.86 V of gate-source
voltage at 6 mA, so the tail node averaged 0.28 V and fell to 0.22 V at each data crossing, where the
tail unit no longer holds its current. With the development bias the driver averaged 4.78 mA, against
4.92 mA with the wider pair. The pair was widened to 96 um, which lifts the tail node to 0.33 V and its
minimum to 0.25 V (benches/driver.sp on the development bias, slow_cold, schematic). The predriver then
has a 10-90 % edge of 150 ps at slow, and the zero crossings at the driver pad still spread by less
than 1 ps over the PRBS7 pattern.
