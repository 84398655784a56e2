# demux12: the hold caps left their .if in the sign-off netlist

The sign-off run of commit 35e6128 (and again of 52a6f4d) gave 17 errors in 256 bits at slow, 50 ps
of setup at des4to8 and 51 word order errors. `make lane CORNER=slow` with the same cells and the
same codes (deskew 13, offset 0) gave no error and 235 ps.

The two runs used different netlists of demux12. The cell put its four 50 fF output caps under
`.if (qdelay == 1)`, and the second-stage instances passed qdelay=0. The netlist that signoff writes
for its runs (build/signoff/spalatch/netlists/demux12.schematic.spice) keeps the `.if` and `.endif`
lines, empty, and places the four cap_cmim cards after them, so every demux12 carried the caps.
On the second stage's outputs they delay the bits into des4to8, as demux12-second-stage-hold.md had
measured on the block bench. Read from the two lanes' waveforms at slow (lane/margins.py's
crossings, the bit of s0 against the second stage's clock rise):

| run | s0 after the second stage's clock, median, ps | des4to8 setup, least, ps | errors |
|---|---|---|---|
| sign-off run of 52a6f4d (caps on every demux12) | 667 | 50 | 17 |
| `make lane CORNER=slow` of lane-slow-des4to8.md (caps on the first stage only) | 491 | 235 | 0 |

The fix takes the conditional out of the cell. demux12 has no caps of its own now, and the first
stage's hold caps are a leaf block of their own, cells/demux12_hold.spice, placed beside the first
stage wherever it drives the second stage (the lane, farclk, demux, des4to8, clktree,
ck1250tree_taps and the model's farpath, latch and pulse decks). No cell in cells/ uses `.if` any
more. signoff's netlister moving the cards of an `.if` out of it is a defect of the tool; the design
no longer needs the construct, so no item stays open for it.

## The second stage needed some of that delay

Without any caps on the second stage, des4to8's hold at slow_cold fell to 84 ps in the sign-off run
of commit 0802a28 (`.ci/run`, fresh clone), the bit of r3 changing 84 ps after the des4to8 clock.
The retimed group (r2, r3) and the direct group (s0, s1) leave two windows of about 500 ps a word
clock half period, and at slow_cold the word clock chain (the far word flip-flop and des4to8's phase
inverters) lands 100 to 160 ps late in its window, where at slow and fast_hot it lands within
35 ps of the middle. The second stage now carries 25 fF on each output (demux12_hold with side
4.08u), which delays the four bits into des4to8 by about 37 ps at slow_cold and 90 ps at slow.
`make lane` runs on commit 0802a28 with the cells changed (schematic, the trained codes):

| corner | des4to8 setup / hold, no caps, ps | with 25 fF, ps | errors, word order errors |
|---|---|---|---|
| slow_cold | 343 / 84 | 287 / 121 | 0, 0 |
| slow | 235 / 202 | 145 / 303 | 0, 0 |
| fast_hot | 234 / 234 | 178 / 264 | 0, 0 |

The delay grows most at slow, where the least setup is left, so a larger cap buys little: about
30 fF would balance slow_cold's hold against slow's setup at about 128 ps.
