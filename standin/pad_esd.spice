.subckt pad_esd PAD VDD VSS
c1 PAD VSS 120f
.ends pad_esd
