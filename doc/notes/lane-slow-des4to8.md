# Lane at slow: des4to8 setup on the trained deskew code

The sign-off run of commit 35e6128 (schematic, `.ci/run` in a fresh clone) gave 17 errors in 256
PRBS7 bits at slow. The lane ran on deskew code 13 and offset code 0, which the logic found on the
model. In that lane des4to8 kept 50 ps of setup, and the far words lost their order (51 errors in
249 bits). Every other retiming boundary kept at least 210 ps.

Once the model's sampling instant followed the deskew code in Verilator
(model-verilator-stale-instant.md), the codes that training found moved later, and the lane's clock
at the first demux12 now sits well off the eye centre. The des4to8 setup falls as it does.

| corner | deskew code | clock against the eye centre at the first demux12, ps | des4to8 setup / hold, ps | errors |
|---|---|---|---|---|
| slow_cold | 9 | 46.6 | 229 / 173 | 0 |
| fast | 10 | 65.0 | 242 / 236 | 0 |
| typ | 10 | 68.6 | 164 / 251 | 0 |
| fast_hot | 11 | 76.7 | 121 / 315 | 0 |
| slow | 13 | 101.7 | 50 / 387 | 17 |

One run disagrees. `make lane CORNER=slow` on commit 029039a, with the same cells and the same codes,
kept 235 ps of setup at des4to8 and no error. The two runs start from different operating points
(the sign-off run takes signoff's netlist and header), and the start state that moves the far word
clock against the two data groups has not been traced.

The disagreement was the netlist, not the start. signoff's netlister had moved demux12's output hold
caps out of their `.if`, so the sign-off run carried them on the second stage as well, which delays
s0 to s3 into des4to8 by about 176 ps at slow (demux12-netlister-if.md). The deskew code does not
move des4to8's setup, because the second stage, the retiming latches and des4to8 all run on CK625r.
With the caps on the first stage only, `make lane CORNER=slow` on commit 3c53739 kept 235 ps of
setup and 202 ps of hold at des4to8, no word order error and no error in 256 bits, on the code 11
that the search now trains (logic-deskew-flat-eye.md, attempt 3), 75 ps from the eye centre.
