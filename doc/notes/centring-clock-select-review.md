# Centring: review of a quarter-period clock select

Centring attempt 3 (model-latch-front-end.md) met the centring rows on a copy of the model whose
sampling instant moved by exactly half a UI during the deskew search. The change that would give the
cells that shift was written down and reviewed before any of it was built: a CML 2:1 select in front
of the replica cell's clock on the near die, choosing Q in data mode and I, from a copy of tx_qbranch,
during the search; a register bit SEARCH_PHASE set by the near die's sequencer for the search only; a
far-die search at threshold 0 that ends on the middle of the failing run common to the lanes, with a
realign after the bit clears. The review had the specification and the change only, and worked its
cases by hand. It found three faults that block the change as written.

| case | severity | fix proposed |
|---|---|---|
| The half-UI step is measured by nothing. The input clocks' quadrature and duty tolerance is not stated, and the select's feedthrough from the idle input shortens the step (3 % feedthrough: 7.6 ps at full rate, 15.3 ps at half rate). With 2 degrees, 1 % duty, 3 % feedthrough and 5 ps of branch mismatch the error is 11 ps rss at full rate and 20 ps at half rate, on top of the 9 ps of the exact-shift model. | blocks (half rate), marginal at full rate | a stated quadrature and duty budget, a block row for the step through the select at every corner, the idle branch's tail gated, a dummy load on the Q buffer equal to the I tree |
| The failing run is the UI less the latch-input eye at threshold 0, about 160 ps at slow, so it covers 10 to 15 of the 16 codes. A run cut off at code 0 or 15 pulls its middle towards the range's centre unseen, and the added select stage moves the centre code down by about two codes. | blocks until the lane at slow shows the run inside the range | a run that touches code 0 or 15 fails the search and keeps the present code; the select's delay taken out of the clock path elsewhere; the search after the offset trim |
| With the clock among the crossings the sweep crosses a bit boundary, so words on either side differ by one bit and the even and odd latches swap; a compare aligned at code 0 fails every code past the crossing and moves the result by two to three codes. | blocks unless the compare is independent of alignment | a self-synchronising PRBS check or a realign at every code |
| SEARCH_PHASE reaches the select with no relation to I and Q: clearing it makes a runt of up to 200 ps and an extra far edge, so the far divider can slip or go metastable; setting it gives one short half period. | fix when built | the bit resynchronised to Q and switched while I and Q are equal, a realign after both switches, the far sequencer kept off the divided forwarded clock across the switch |
| "Common failing run" read as the union lets a dead lane fail all codes and drag every lane to code 7; read as the intersection it favours the best lanes. | fix when built | the union over lanes that pass at least one code; a lane that fails every code is failed alone |
| Before the offset trim the raw offset (up to 40 mV) widens the run by about 2.5 codes. | minor | trim, search, trim again |
| The new tails must be gated in idle (0.76 mW ungated at fast_hot against 1.5 mW), and the select cannot be switched off in data mode because it carries Q. | minor | both tails on the idle gate |
| Rounding the middle down biases even-length runs by half a code. | minor | round to nearest |

It found no fault in the step's arithmetic (200 ps at full rate, 400 ps at half rate, half a UI in
both), the power (0.29 pJ/bit), wake, idle and mode switching with SEARCH_PHASE low, and the training
time. It did not check the select's headroom and common mode.

The change is not built. The centring rows stay in signoff/pending with the three attempts of
model-latch-front-end.md; a fourth attempt along these lines needs the quadrature budget, a
compare that survives the bit slip and a lane run at slow that shows the failing run inside the
range before the cells change.
