# Load bypass placed across the wrong rsil segment

In the first latch and clock buffer the bypass PMOS sat across the shorter load segment, so with
HALF = 0 the longer segment stayed in circuit. The latch load came out at about 1600 ohm instead of
1375 ohm, and the clock buffer dropped 0.27 V where 0.2 V was meant, which lifted the clock swing and
moved its common mode. The operating point showed it at once (a 44 mV drop across the bypassed part).
The segments were swapped, so the bypass now spans the segment that is added at HALF = 1 and the
remaining segment is shortened by the bypass on-resistance.
