# mcml_div2 reset release while CK is high

RST pulls current from QA_P and QB_P, so both outputs read 0 while it is high. When RST falls during the CK low half, QA rises after the next CK rising edge, as intended. When RST falls during the CK high half, latch A is already transparent with a one at its input, and QA rises about 60 ps after RST falls (typ). The divider's phase is still set by that half period, but a release close to the CK falling edge can give a short first pulse. RST should be released while CK is low, or released before the clock starts. A release synchronised inside the cell would need a CMOS copy of the clock, which the cell does not have.
