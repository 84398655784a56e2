# deskew: divider current in idle

The first cml output level hung both dividers on one top node with a single PMOS to VDD, which EN
opened in idle. In idle the two output drivers sit in opposite states, so the current then ran
from the high driver through both divider legs into the low one: 162 uA in the deskew and 43 uA
in each replica at fast_hot (operating point with EN = 0, schematic). Each leg now has its own
PMOS, so the legs are apart in idle and the deskew draws 3.2 uA and the replica 3.7 uA there.
