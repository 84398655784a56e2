# Model: offsets drawn far out with small seeds

The first training runs on the model found lane 0 with an offset of 26 mV against a sigma of 6 mV,
and the same with other small seeds. The model's xorshift generator was started on the seed itself,
and xorshift from a state such as 1 gives a run of very small numbers first. The first Box-Muller draw
then took the logarithm of a tiny uniform value, which is a 4 to 5 sigma value every time.

The seed is now spread by a multiplicative hash and sixteen draws are discarded before the first
offset is taken. With seed 1 the eight lanes then draw -12.5 to +7.2 mV at a sigma of 6 mV.
