# Model: three Icarus traps met by the parameter reader and the checks

The parameter reader first chose each key with `case (key)` on a string against string literals.
Icarus 13 elaborates that and then stops at run time with "%cmp/u operand width mismatch", because
it compares the string with each literal as a vector of that literal's width. Verilator took it.
The reader now uses an if chain of `key == "name"` comparisons, which both simulators run. Icarus 13
also rejects `inside` with ranges ("sorry: not supported yet"), so the number check lists its
characters in plain comparisons.

A third trap of the same kind: Icarus 13 returns 1 for `$isunknown({a, b})` with both operands known
(a 4-bit 8 and a 1-bit 0), while `$isunknown(a)` and `$isunknown(b)` return 0. The model's checks on
the codes therefore test each signal on its own.
