# Converter current in idle

cml2cmos has no enable and its local reference keeps it on, so each instance draws 0.50 mA at typ and 0.85 mA at fast_hot with EN = 0. The three converters in the CK625 trees alone took 1.8 mA of idle current at fast_hot, above the whole idle budget. Both CMOS trees now take EN and switch each converter's supply through a PMOS header, with its outputs clamped low while it is off. The clock benches' supply then draws 0.07 mA at fast_hot with EN = 0. The cml2cmos instances in the data lane have the same problem and are outside these trees.
