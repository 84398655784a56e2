# rx_ck1250tree: load width against the deskew step

Superseded by the note "rx_ck1250tree: loads at the rsil rating, and the deskew step". The spread
read here came from the deskew bench's balanced start and its measurement before the bias had
settled. The loads are now at 0.8 um and the deskew units regraded.

The far CK1250r tree's loads carry a whole 20-unit tail half of every period, 1.53 mA at fast, in
rsil 0.5 um wide, where the kit rates 1.0 mA. They were widened at the same resistance to 1.0 um
with the other clock-tree loads. The sign-off run of commit 88446a4 then read the deskew's largest
step at slow_cold as 17.25 ps against the 16 ps row (15.50 ps before), with the range and every
other corner unchanged to within 0.7 ps.

benches/deskew.sp loads the deskew with the tree's root. With the loads at 0.8 um (95 % of the
rating) the largest step was 15.51 ps at slow_cold but 16.36 ps at slow and 13.79 ps at typ, and a
run with 2 ps steps in place of 10 ps gave the same figures within 0.1 ps, so the spread is the
circuit's and not the bench's. The graded deskew units leave about 1 ps between the mean step
(15.0 ps at slow_cold) and the row, and the tree's input load moves the largest step by more.

The tree keeps its 0.5 um loads, so the deskew rows stand as before, and the rating is listed open
in signoff/pending. The fix is a deskew with more room under 16 ps at the slow corners (smaller or
more evenly graded units, with the range at fast_hot, 127.8 ps against 120, watched), after which
the loads can be widened.
