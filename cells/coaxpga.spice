*-------------------------------------------------------------------------------
* coaxpga.spice   programmable-gain input amplifier, top level
*-------------------------------------------------------------------------------
.include core.spice
.include match.spice
.include reference.spice
.include bias.spice
.include buffer.spice

.subckt coaxpga RFIN RFOUT HG ATT T1 T2 T3 IREF VDD VSS
Xcore   VDD VSS RFIN G3 VO HG ATT VB1 VB3 T1 T2 T3 D core
Xmatch  VDD VSS RFIN VO HG ATT VBN VBF match
Xref    VDD VSS IREF SR ST PR PT reference
Xbias   VDD VSS HG ATT PR PT SR ST VB1 VB3 VBN VBF bias
Xbuffer VDD VSS VO RFOUT VBN VBF buffer
.ends coaxpga
