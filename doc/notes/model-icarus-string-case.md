# Model: Icarus compares strings in a case statement as bit vectors

The parameter reader first chose each key with `case (key)` on a string against string literals.
Icarus 13 elaborates that and then stops at run time with "%cmp/u operand width mismatch", because
it compares the string with each literal as a vector of that literal's width. Verilator took it.
The reader now uses an if chain of `key == "name"` comparisons, which both simulators run. Icarus 13
also rejects `inside` with ranges ("sorry: not supported yet"), so the number check lists its
characters in plain comparisons.
