# bias: boost pulled the reference down

The boost comparator and the replica cascode first took their gate voltages from the precise rppd
string. While VBN rose at up to 0.1 V/ns their gate capacitance pulled the 75 % tap down by up to
20 mV, which recovered through 8 kohm over about 10 ns. The amplifier then aimed about 4 % high and
VBN overshot by 2.5 % at slow. Both gates now hang on the copy string, which only feeds the deskew
current. The amplifier input is the only gate left on the precise string.
