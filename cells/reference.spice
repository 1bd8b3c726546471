*-------------------------------------------------------------------------------
* reference.spice   reference voltage and the two bias loops
*-------------------------------------------------------------------------------
.subckt reference VDD VSS IREF SR ST PR PT VD DR D G1 G3H PD

* reference voltage on the IREF pin
* A third of the resistance is rsil, so the gain-stage current rises when hot, where gm/Id falls.
XRREF  IREF RM   VSS rppd w=2u l=17.4u                                                       ; 2.3 kohm
XRREFS RM   VSS  VSS rsil w=1u l=177u                                                        ; 1.2 kohm, 0.35 V in all at 100 uA

* fixed-current loop, V(SR) = V(IREF)
XQR   QR   PD   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; tail off in power-down
XRTR  QR   TSR  VSS rppd w=0.5u l=80u                                                       ; tail near 15 uA
XPAR  OAR  IREF TSR VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XPBR  GR   SR   TSR VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XNAR  OAR  OAR  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBR  GR   OAR  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCR   GR   VSS  cap_cmim w=52u l=52u                                                        ; 4 pF, dominant pole
XMTR  PR   GR   VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDR   GR   PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; keeps MTR off in power-down

* tracking loop, V(ST) = V(IREF) across rsil
XQT   QT   PD   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTT  QT   TST  VSS rppd w=0.5u l=80u
XPAT  OAT  IREF TST VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XPBT  GT   ST   TST VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XNAT  OAT  OAT  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBT  GT   OAT  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCT   GT   VSS  cap_cmim w=58u l=58u                                                        ; 5 pF, keeps the pole at PT beyond the crossover
XMTT  PT   GT   VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XDT   GT   PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drain-level loop of the M1 replica, G1 falls as DR rises
XQ1   Q1   PD   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRT1  Q1   T1   VSS rppd w=0.5u l=160u
XPA1  OA1  VD   T1  VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XPB1  G1   DR   T1  VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XNA1  OA1  OA1  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNB1  G1   OA1  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1   G1   VSS  cap_cmim w=64u l=64u                                                        ; 6 pF, dominant pole

* drain-level loop of the gain stage at top gain, G3H rises with D
XRS3  D    DS   VSS rppd w=0.5u l=19u                                                       ; 10 kohm, keeps the RF on D off the pair
XQ3   Q3   PD   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRT3  Q3   T3   VSS rppd w=0.5u l=160u
XPA3  OA3  DS   T3  VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XPB3  G3H  VD   T3  VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XNA3  OA3  OA3  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNB3  G3H  OA3  VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRZ3  G3H  Z3   VSS rppd w=0.5u l=15u                                                       ; 8 kohm, its zero meets the pole of RB3 and CB3
XC3   Z3   VSS  cap_cmim w=52u l=52u                                                        ; 4 pF, dominant pole
.ends reference
