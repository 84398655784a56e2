# lane_gate: switch sized for the slow_cold dead zone

At slow_cold (1.14 V, -40 C) a unit needs a VBN of about 0.6 V, where both devices of a CMOS pass
gate are weak: the NMOS has little overdrive above its raised threshold and the PMOS, with its gate
at VSS, sees only VBN as its gate-source voltage. A review sweep gave 30 to 70 kohm times um for the
pass gate between 0.5 and 0.65 V. A lane's branch carries about 11 pF (340 units and the local
filters of three mux2 cells, the predriver and the driver), so a small gate would need tens of ns to
follow VBN. With 64 um devices the branch settled 8 ns after the die's VBN at slow_cold, so each
switch device is now 128 um wide, and the branch settles within 3.6 ns of the die's VBN
(benches/bias.sp, settle_lane_ns).

The cell's inverter runs from VDD, so with EN low the pull-down is on and the PMOS switch is off
whether or not the die's VBN is present (see the note on the idle drive).

A lane switch that closes while the other lanes run shares the branch's charge with the die's VBN
(about a ninth of the line), and every running tail sags until the bias amplifier recovers. A lane's
EN must therefore change only while the die's EN is low, as HALF does. Opening a lane switch while
the others run is safe, because no current flows in the bias line.
