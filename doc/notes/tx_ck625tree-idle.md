# Converter current in idle

cml2cmos had no enable and its local reference kept it on, so each instance drew 0.50 mA at typ and
0.85 mA at fast_hot with EN = 0. The three converters in the CK625 trees alone took 1.8 mA of idle
current at fast_hot, above the whole idle budget. The near CK625 tree is now CML with its tails on
VBN, so it draws nothing once the bias is off, and the word-clock converter behind it takes EN like
every cml2cmos. The far trees pass EN to their two converters, which park their outputs in opposite
states in idle, so the PMOS headers and output clamps that switched the converters' supplies are gone.
