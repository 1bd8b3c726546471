*-------------------------------------------------------------------------------
* coaxpga.spice   programmable-gain input amplifier, top level
*-------------------------------------------------------------------------------
.include core.spice
.include match.spice
.include reference.spice
.include bias.spice
.include buffer.spice

* wires between the blocks, from the floorplan at 0.1 fF/um
* The loop benches open the top level and place these wires themselves.
.subckt wires RFIN VO RFOUT VB1 VB3 VBN VBF PR PT SR ST D VD DR G1 G3H VSS
XWRFIN  RFIN  VSS cparasitic c=9f                   ; 85 um, pad to the core and on to the match
XWVO    VO    VSS cparasitic c=14f                  ; 135 um over the match to the buffer
XWRFOUT RFOUT VSS cparasitic c=3f                   ; 30 um to the pad
XWVB1   VB1   VSS cparasitic c=23f                  ; 230 um from the bias up to the core
XWVB3   VB3   VSS cparasitic c=23f
XWVBN   VBN   VSS cparasitic c=15f                  ; 150 um to the match and the buffer
XWVBF   VBF   VSS cparasitic c=15f
XWPR    PR    VSS cparasitic c=16f                  ; 160 um along the reference and the bias
XWPT    PT    VSS cparasitic c=16f
XWSR    SR    VSS cparasitic c=16f
XWST    ST    VSS cparasitic c=16f
XWD     D     VSS cparasitic c=23f                  ; core to the drain-level loop
XWVD    VD    VSS cparasitic c=16f                  ; along the reference and the bias
XWDR    DR    VSS cparasitic c=16f
XWG1    G1    VSS cparasitic c=16f
XWG3H   G3H   VSS cparasitic c=16f
.ends wires

.subckt coaxpga RFIN RFOUT HG ATT T1 T2 T3 Z75 PD IREF VDD VSS
Xcore   VDD VSS RFIN G3 VO HG ATT VB1 VB3 T1 T2 T3 D PD core
Xmatch  VDD VSS RFIN VO HG ATT VBN VBF Z75 PD match
Xref    VDD VSS IREF SR ST PR PT VD DR D G1 G3H PD reference
Xbias   VDD VSS HG ATT PR PT SR ST VB1 VB3 VBN VBF VO VD DR G1 G3H PD bias
Xbuffer VDD VSS VO RFOUT VBN VBF PD buffer

Xwires  RFIN VO RFOUT VB1 VB3 VBN VBF PR PT SR ST D VD DR G1 G3H VSS wires
.ends coaxpga
