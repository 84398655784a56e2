# rx_replica: cml copies slower in half-speed mode

The first replica scaled the tree root, the branch and the clock buffer to a fifth or a third of
their tail units and loaded each copy with fixed caps for the same R C as the original. At typ it
matched the clock path within 6 ps at full speed, but at half speed the clock at code 8 sat 53 ps
before the eye centre (stage deck cut from benches/farclk.sp, typ, schematic). The clock stages'
delays grew by 1.75 to 1.9 times at HALF = 1, the copies' by 2.0 to 2.3 times.

The cause is the rsil loads. A copy at a fifth of the current needs five times the resistance, so
its rsil is five times as long at the minimum width and carries about 25 times the original's share
of its own capacitance. At HALF = 1 the series segment joins the load and that capacitance doubles
again, which the fixed caps cannot follow. The fixed caps of the root and branch copies were
removed, so the copies run slightly fast at full speed and slightly slow at half speed, and the
deskew takes up both.
