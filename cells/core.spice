*-------------------------------------------------------------------------------
* core.spice   gain stage with its attenuator
*-------------------------------------------------------------------------------
.include gain_stage.spice
.include attenuator.spice

.subckt core VDD VSS RFIN G3 VO HG ATT VB1 VB3 T1 T2 T3 D PD
Xstage VDD VSS RFIN G3 VO D HG ATT VB1 VB3 PD gain_stage
Xatt   VSS RFIN G3 HG T1 T2 T3 attenuator
.ends core
