# Lane deck: breakpoints of the bench sources

Every corner of a pulse or PWL source is a breakpoint. ngspice lands a time point on it, drops to
first order and cuts the next step to a tenth, so each corner costs several time points. The I and Q
pulses and the two aggressor pairs put about six corners into every 400 ps bit, and the settled lane
took 56 accepted time points a bit.

The clock legs are now behavioural sources, a tanh of a sine with 40 ps edges (10 to 90 %), and the
aggressor legs are pwl() functions of time in behavioural sources, which set no breakpoints. Over the
first 12 ns of the settled lane at typ the accepted time points fell from 1,696 to 1,025 and the
transient CPU from 146 s to 102 s, with 341 rejected points against 294.

The rejected points came from the corners that the solver now steps across. With raised-cosine edges
in eight segments on the aggressor legs (and on the word sources, which had kept their breakpoints)
the first 14 ns took 4,721 iterations against 5,292. A largest step of 40 ps in place of 20 ps gave
no gain (5,424 iterations). Every source still sits behind its 50 ohm or 200 ohm resistor.
