# Channel crosstalk fit fell short of -26 dB

The first channel fit took the capacitance matrix only from the inverse of the inductance matrix of
filaments over a ground plane. Differential FEXT then reached no more than about -31 dB at 1.25 GHz,
even with 0.5 um between pairs, because both legs of the victim see nearly the same field from a
pair above a plane and the difference is small. The fit stopped with its residual far from zero. A
parallel-plate term for the side walls of adjacent strips was added to the capacitance matrix, which
is the dominant coupling for 1.5 um thick strips a micron or two apart. With it the fit reaches
-26 dB at a pair spacing of 1.31 um and 2.5 dB loss at a strip width of 1.46 um.
