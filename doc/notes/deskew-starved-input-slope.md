# deskew: starved stage fed by a slow ramp

With a starved stage driven straight from the previous starved node, the inverter devices of the
second stage were only partly on while their input ramped, so they limited the current instead of
the mirrored IB. Units on the first node then weighed about twice those on the second, and the
weight changed over corners. A fast inverter now sits between the two starved nodes, and the
inverter devices of the starved stage are 3.6 um and 1.8 um so that they pass the 240 uA with little
drop.
