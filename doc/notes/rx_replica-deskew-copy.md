# rx_replica: deskew copy slower than the deskew

The first deskew copy in the replica was an exact quarter of the deskew: a quarter of each device
width, of the converter and starving currents and of the switched units at code 8. At typ it took
48 ps longer than the deskew (550 ps against 502 ps at code 8, stage deck cut from
benches/farclk.sp, schematic), so the best code moved to 14.

The copy's small devices carry a larger share of fixed parasitics: the drain sidewalls of the
minimum-width inverters, the park devices and the unit switches do not shrink with the widths, and
the minimum-width cross-coupled NMOS devices were twice as strong as a quarter. The cross-coupled
NMOS devices are now 0.26 um long, and the copy's converter and starving currents are 17 % above a
quarter of the deskew's. The copy then matches the deskew within 4 ps at typ, slow_cold and
fast_hot.
