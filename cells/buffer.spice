*-------------------------------------------------------------------------------
* buffer.spice   source-follower output buffer
*-------------------------------------------------------------------------------
.subckt buffer VDD VSS VO RFOUT VBN VBF PD

* follower, gate AC-coupled from VO
XCAB  VO   GB   cap_cmim w=64u l=64u                                                        ; 6 pF against 0.2 pF at GB, -0.3 dB
XRGB  VBF  GB   VSS rppd w=0.5u l=38u                                                       ; 20 kohm
XMB   VDD  GB   BO  VSS sg13_lv_nmos w=180u l=0.13u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u   ; 7 mA, narrower than its gm alone would ask, because its gate loads VO

* power-down clamp
* VO rises 0.4 V as the gain stage stops, and C_AB would lift GB as far above VDD.
XPN   PDB  PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP   PDB  PD   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCGB  GB   PDB  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; its drain loads VO through C_AB

* own sink
XMSB  BO   VBN  VSS VSS sg13_lv_nmos w=250u l=0.5u ng=25 as=49p ad=49p ps=269.8u pd=269.8u   ; 7 mA at Vdsat near 0.25 V; the 10 um fingers run 15% above the 4 um reference's density

* output coupling
* 20 pF in four units, because one MIM may not exceed 75 um square. The bottom plates sit on
* BO, the follower's low-impedance side, so their capacitance does not load the 100 ohm output.
XCO1  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO2  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO3  RFOUT BO  cap_cmim w=57.5u l=57.5u
XCO4  RFOUT BO  cap_cmim w=57.5u l=57.5u
.ends buffer
