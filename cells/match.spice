*-------------------------------------------------------------------------------
* match.spice   active-feedback and shunt input match
*-------------------------------------------------------------------------------
.subckt match VDD VSS RFIN VO HG ATT VBN VBF

* follower, gate AC-coupled from VO
XCAF  VO   G2   cap_cmim w=26u l=26u                                                        ; 1 pF against 0.05 pF at G2
XRG2  VBF  G2   VSS rppd w=0.5u l=38u                                                       ; 20 kohm
XM2   VDD  G2   FB  VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u    ; 1/gm2 near 65 ohm at 1.5 mA

* feedback resistor and DC block
XRF   FB   FS   VSS rppd w=4u l=1u                                                          ; with the switch, RF + 1/gm2 near 215 ohm
XSF   FS   HG   FR   VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u     ; opens the feedback branch in settings 2 to 4, which would load RFIN
XRFR  FS   FR   VSS rppd w=0.5u l=96u                                                       ; DC level of FR with the switch open
XCF   RFIN FR   cap_cmim w=63.2u l=63.2u                                                    ; 6 pF, bottom plate on the driven side

* follower sink, enabled at top gain
XMS   FB   SG   VSS VSS sg13_lv_nmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u        ; 1.5 mA at Vdsat near 0.25 V
XENN  VBN  HG   SG  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENP  VBN  ATT  SG  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; NMOS alone cannot pass VBN at 1.08 V
XCSG  SG   VSS  cap_cmim w=36u l=36u                                                        ; 2 pF, filters the enable switches' noise
XOFF  SG   ATT  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shunt match, attenuating settings
XRM   RFIN RM   VSS rppd w=12u l=1.6u                                                       ; 40 ohm
XSM   RM   ATT  VSS VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124u pd=104u     ; 6.5 ohm
.ends match
