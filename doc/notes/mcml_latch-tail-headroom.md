# Latch tail lost current at the clock crossing at slow_cold

With 20 um clock devices and 16 um data devices the latch kept only 80 to 85 % of its tail current
at the clock crossing at slow_cold, and the tail top fell to 0.13 to 0.14 V with the clock at its
planned level (CM 0.74 V, +-0.18 V). The plan took VGS at half the tail current as about 0.55 V, but
the kit's lv NMOS needs 0.62 to 0.65 V at 8 to 12 uA/um at slow_cold. About half of the loss also
came from the tail gate, which followed the tail top down through the gate-drain capacitance because
it sits behind a transmission gate. The clock devices were widened to 28 um and the data devices to
20 um, and a 150 fF cap_cmim was put on each tail gate. The latch now keeps 92 % of its current and
0.158 V at the clock crossing and 0.20 V at the data crossing at slow_cold (benches/latch_tail.sp,
schematic). Note that the bench must load VBN like a die (1000 units), because the bias loop rang
at about 230 MHz with only one cell on VBN and its swing swamped the measurement.
