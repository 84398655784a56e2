.subckt demux12_hold QE_P QE_N QO_P QO_N VSS
* Output delay of the first-stage demux12, placed beside it wherever it drives the second stage.
* The second stage samples on the CK625r trees, whose edges reach its latches late in the bit at
* slow. These caps hold QE and QO back by about 50 ps there, so its hold grows by as much.
xdqep QE_P VSS cap_cmim w=5.77u l=5.77u $ 50 fF
xdqen QE_N VSS cap_cmim w=5.77u l=5.77u $ same as xdqep
xdqop QO_P VSS cap_cmim w=5.77u l=5.77u $ same as xdqep
xdqon QO_N VSS cap_cmim w=5.77u l=5.77u $ same as xdqep
.ends demux12_hold
