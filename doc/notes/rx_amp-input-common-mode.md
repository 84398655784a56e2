# rx_amp with the line common mode above VDD

In the first run of benches/rxamp.sp the line source had the wrong sign, so the pads sat at VDD + 0.15 V instead of VDD - 0.15 V. The input pair was then pushed towards triode against its 0.9 V drains, and the gain fell from about 7 dB to -0.3 dB at fast_hot. The source was corrected, and the bench now builds the line from VDD with the 0.15 V drop of the driver's legs.
