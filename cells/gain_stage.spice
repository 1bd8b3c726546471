*-------------------------------------------------------------------------------
* gain_stage.spice   cascoded dual-input common-source stage
*-------------------------------------------------------------------------------
.subckt gain_stage VDD VSS RFIN G3 VO D HG ATT VB1 VB3 PD

* input device and cascode, second input on G3
XM1   D    RFIN VSS VSS sg13_lv_nmos w=360u l=0.13u ng=36 as=71.4p ad=68.4p ps=394u pd=374u     ; 12 uA/um at 4.4 mA, for gm/Id and a low Vdsat under the cascode
XM3   VO   G3   D   VSS sg13_lv_nmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u       ; half of M1, less Miller load on the divider at G3

* load
XRL   VDD  VO   VSS rsil w=4u l=60u                                                          ; 107 ohm, 0.47 V at 4.4 mA

* attenuating-mode degeneration
XS4   D    ATT  VSS VSS sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311u       ; RD near 2.2 ohm

* power-down
* With M1 and M3 off, D would float, and the gates falling pull it 80 mV below VSS at ss_cold.
* CB3 likewise in settings 2 to 4.
XSD   D    PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC3  CB3  PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; CB3 floats while SB3 is open

* input bias, top gain only
XSB1  RFIN HG   B1  VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u      ; passes 0.55 V with 0.65 V of gate drive at tt
XSB1P RFIN ATT  B1  VDD sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u      ; carries the bias at ss_cold, where VDD - VB1 nears the NMOS Vth
XRB1  B1   VB1  VSS rppd w=1u l=3.6u                                                         ; 1 kohm, 0.1 us with the port's 100 pF

* cascode gate bias and bypass
XRB3  VB3  G3   VSS rppd w=0.5u l=18.7u                                                      ; 10 kohm, far above the divider impedance
XCB3  G3   CB3  cap_cmim w=36u l=36u                                                         ; 2 pF
XSB3  CB3  HG   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u    ; 16 ohm against 2 pF
.ends gain_stage
