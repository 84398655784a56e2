.subckt demux12_hold QE_P QE_N QO_P QO_N VSS params: side=5.77u
* Output delay caps of a demux12, sized by the side of each cap_cmim square. The first stage gets
* 50 fF (side 5.77u): the second stage samples on the CK625r trees, whose edges reach its latches late
* in the bit at slow, and these caps hold QE and QO back by about 50 ps there. The second stage gets
* 25 fF (side 4.08u), which moves des4to8's inputs later against its word clock, whose chain from
* the CK625r tree is slower at slow_cold (demux12-netlister-if.md).
xdqep QE_P VSS cap_cmim w={side} l={side}
xdqen QE_N VSS cap_cmim w={side} l={side}
xdqop QO_P VSS cap_cmim w={side} l={side}
xdqon QO_N VSS cap_cmim w={side} l={side}
.ends demux12_hold
