*-------------------------------------------------------------------------------
* match.spice   active-feedback and shunt input match
*-------------------------------------------------------------------------------
.subckt match VDD VSS RFIN VO HG ATT VBN VBF Z75 PD

* follower, gate AC-coupled from VO
XCAF  VO   G2   cap_cmim w=26u l=26u                                                        ; 1 pF against 0.05 pF at G2
XRG2  VBF  G2   VSS rppd w=0.5u l=38u                                                       ; 20 kohm
XM2   VDD  G2   FB  VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u    ; 1/gm2 near 65 ohm at 1.5 mA

* feedback resistor and DC block
* A second branch in parallel lowers the resistance for a 50 ohm port. Its switch sits in
* series with 128 ohm, so the switch's spread over corners moves RF by a fifth as much.
* RF trades the 75 ohm S11 at 2.5 GHz against the 75 ohm NF, both thin hot at low supply.
XRF   FB   FS   VSS rppd w=4u l=1.8u                                                        ; 135 ohm, RF + 1/gm2 near 200 ohm for 75 ohm
XRFZ  FB   FZ   VSS rppd w=4u l=1.7u                                                        ; with the switch, RF near 70 ohm for 50 ohm
XSZN  FZ   ZB   FS   VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XSZP  FZ   Z75  FS   VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u     ; FB sits mid-rail, so both halves of the gate conduct
XSF   FS   HG   FR   VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u     ; opens the feedback branch in settings 2 to 4, which would load RFIN
XRFR  FS   FR   VSS rppd w=0.5u l=96u                                                       ; DC level of FR with the switch open
XCF   RFIN FR   cap_cmim w=63.2u l=63.2u                                                    ; 6 pF, bottom plate on the driven side

* follower sink, enabled at top gain
XMS   FB   SG   VSS VSS sg13_lv_nmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u        ; 1.5 mA at Vdsat near 0.25 V
XENN  VBN  HG   SG  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENP  VBN  ATT  SG  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; NMOS alone cannot pass VBN at 1.08 V
XCSG  SG   VSS  cap_cmim w=36u l=36u                                                        ; 2 pF, filters the enable switches' noise
XOFF  SG   ATT  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* port select, high for 75 ohm
XZN   ZB   Z75  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZP   ZB   Z75  VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down
* ENP alone leaves SG near |Vtp| when HG and ATT are both low, so SG has its own pull-down.
* VO rises 0.4 V as the gain stage stops, and C_AF would lift G2 above VDD without the clamp.
XPN   PDB  PD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP   PDB  PD   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSGD  SG   PD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCG2  G2   PDB  VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shunt match, attenuating settings
XRM   RFIN RM   VSS rppd w=12u l=1.6u                                                       ; 40 ohm
XSM   RM   ATT  VSS VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124u pd=104u     ; 6.5 ohm
.ends match
