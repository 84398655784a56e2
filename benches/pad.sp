pad_esd capacitance at 1.25 GHz
.include $ROOT/cells/pad_esd.spice

vsup VDD 0 {vdd}

* pad held at the line common mode, vdd - 0.15 V
vpad PAD 0 dc {vdd-0.15} ac 1
Xpad PAD VDD 0 pad_esd

.control
ac lin 1 1.25e9 1.25e9
let pad_ff = 1e15*imag(-i(vpad))/(2*pi*1.25e9)
let pad_g_us = 1e6*real(-i(vpad))
print pad_ff pad_g_us
.endc
.end
