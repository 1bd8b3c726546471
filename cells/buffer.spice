*-------------------------------------------------------------------------------
* buffer.spice   source-follower output buffer
*-------------------------------------------------------------------------------
.subckt buffer VDD VSS VO RFOUT VBN VBF

* follower, gate AC-coupled from VO
XCAB  VO   GB   cap_cmim w=64u l=64u                                                        ; 6 pF against 0.2 pF at GB, -0.3 dB
XRGB  VBF  GB   VSS rppd w=0.5u l=38u                                                       ; 20 kohm
XMB   VDD  GB   BO  VSS sg13_lv_nmos w=240u l=0.13u ng=24 as=48.6p ad=45.6p ps=270u pd=249u   ; gm near 60 mS at 6 mA

* own sink
XMSB  BO   VBN  VSS VSS sg13_lv_nmos w=210u l=0.5u ng=21 as=41.4p ad=41.4p ps=228u pd=228u        ; 6 mA at Vdsat near 0.25 V; the 10 um fingers run 15% above the 4 um reference's density

* output coupling
* 20 pF in four units, because one MIM may not exceed 75 um square. The bottom plates sit on
* BO, the follower's low-impedance side, so their capacitance does not load the 100 ohm output.
XCO1  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO2  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO3  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO4  RFOUT BO  cap_cmim w=57.5u l=57.5u
.ends buffer
