# Lane at fast_hot: irregular word clock start

The lane run at fast_hot (all blocks merged, settled start, deskew code 2) compared 256 bits with 34
errors, and the TX pad check found 64 bits out of order, so the fault is on the near die. After RST
is released at 3.1 ns, the near word clock's first high phase lasts 1.1 ns, and the rising CK625
edges at the word flip-flop come 1.10, 1.56, 1.58, 1.60 ns apart before they settle at 1.6 ns. The
word clock then runs 0.57 ns ahead of the word sources' timing, which the 0.8 ns window of the word
clock check lets through. typ, slow, slow_cold and fast compare 256 bits with no error.

The cause is not traced. The candidates are the phase of the RST release against I at the divider
(set at typ, 0.7 ns into the I period), the divider's first cycles after RST (it free-runs at up to
3 GHz when its clock is balanced), and the converter in front of the word flip-flop. A narrower word
clock check would turn the errors into a failed check, not mend them.
