# deskew: crowbar current in idle

With EN = 0 all four starved nodes were parked low. The two chains then sat at the same level, so
each pair of weak cross-coupled inverters fought the fast inverters that drive it, and the deskew drew
461 uA in idle at fast_hot (development power deck). The N chain's nodes are now parked high by
PMOS devices on EN, so the chains idle in opposite states and the block draws 4.1 uA at fast_hot.
