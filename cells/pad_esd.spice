.subckt pad_esd PAD VDD VSS
* esd clamps
Xup VDD PAD VSS diodevdd_2kv $ smaller of the kit's two clamp sizes
Xdown VDD PAD VSS diodevss_2kv $ smaller of the kit's two clamp sizes

* bump and pad metal
* The kit's bondpad model is empty, so the microbump and its pad metal are modelled as one
* capacitance to substrate.
Cbump PAD VSS 67f $ the clamps give 53 fF at the line level, this fills the pad to 120 fF
.ends pad_esd
