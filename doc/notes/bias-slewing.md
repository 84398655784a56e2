# bias: amplifier too slow to charge the bias line

In the first cut the amplifier's input pair sat in triode, because its PMOS loads dropped 0.66 V, and
VBN crept towards its final value for over 100 ns. With the pair fixed, the amplifier alone still
could not charge about 27 pF (1000 tail units, the hold capacitor and wire) in 30 ns. An amplifier
whose tail grows with the branch current difference was tried next. Its large output mirror slowed
that feedback, so VBN took 22 to 49 ns and small steps overshot by 7 to 16 %. The block now has a
separate boost: a comparator watches the bottom of the replica load against the 75 % tap of the copy
string and turns on an NMOS follower from VDD, which delivers 2.5 to 5 mA. The amplifier only
finishes the last quarter of the current. Cutting at 50 % instead left about 15 ns of linear settling
at slow.
