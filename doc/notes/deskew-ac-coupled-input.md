# deskew: ac-coupled first stage failed at slow_cold

An ac-coupled starved inverter, biased at the trip point of a replica through a long NMOS used as
a resistor, was tried as the first stage because it saved about 40 ps against a converter. At
slow_cold the sweep broke down: the steps turned negative at high codes and the rise and fall delays
differed by up to 610 ps. The cause was not traced. The likely one is the bias resistor, which has
almost no gate drive at 1.14 V and -40 C. The first stage is now a dc-coupled CML-to-CMOS converter
whose tail is mirrored from IB.
