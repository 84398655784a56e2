# Predriver and driver oscillated through VBN at slow_cold

With both cells on the bias block and a PRBS7 pattern at 2.5 Gb/s, VBN oscillated at about 260 MHz
with 0.23 Vpp at slow_cold (benches/driver.sp, schematic), and the settled swing fell to 557 mVppd.
Static data, or either cell on its own development bias, gave a quiet VBN. The loop runs from VBN
through the predriver tail to the common mode of its outputs, which the driver's tail node follows at
every data crossing, and back into the driver's tail gates through the gate-drain capacitance of the
120 tail units. A 0.6 pF cmim from each tail gate node to VSS in both cells breaks it, because the
gate switch and that capacitance filter the tail gates well below 260 MHz. With the caps the VBN
ripple at slow_cold is below 1 mV and the settled swing is 623 mVppd. The gate switches were widened
at the same time so that a tail group still settles within a few ns after EN or HALF changes.
