*-------------------------------------------------------------------------------
* bias.spice   bias copies and replica stacks
*-------------------------------------------------------------------------------
.subckt bias VDD VSS HG ATT PR PT SR ST VB1 VB3 VBN VBF VO VD DR G1 G3H PD

* fixed mirror set, 24 um unit fingers
XPDR  PR   PR   VDD VDD sg13_lv_pmos w=48u l=0.5u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u   ; 100 uA
XPSR  SR   PR   VDD VDD sg13_lv_pmos w=48u l=0.5u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u   ; closes the fixed-current loop
XRS   SR   RS   VSS rppd w=2u l=17.4u                                                        ; same as the reference resistor, so 100 uA
XRSS  RS   VSS  VSS rsil w=1u l=177u
XPN0  NREF PR   VDD VDD sg13_lv_pmos w=48u l=0.5u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u

* sink gate line, filtered
XMN0  NREF NREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 100 uA at the sinks' density
XRBN  NREF VBN  VSS rppd w=0.5u l=19u                                                       ; 10 kohm
XCBN  VBN  VSS  cap_cmim w=26u l=26u                                                        ; 1 pF, 16 MHz with RBN

* follower gate level, just below VDD
XMN2  VBF  NREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBF  VDD  VBF  VSS rppd w=2u l=1.8u                                                        ; 30 mV at 100 uA

* tracking mirror set, 52 um unit fingers
* Wide fingers keep the extracted device count low; the set carries no signal.
XPDT  PT   PT   VDD VDD sg13_lv_pmos w=260u l=0.5u ng=5 as=57.2p ad=57.2p ps=314.2u pd=314.2u   ; 150 uA at tt, weak inversion
XPST  ST   PT   VDD VDD sg13_lv_pmos w=260u l=0.5u ng=5 as=57.2p ad=57.2p ps=314.2u pd=314.2u   ; closes the tracking loop
XRT   ST   VSS  VSS rsil w=1u l=328u                                                         ; 2.2 kohm, so the copies follow the rsil load
XMP1  DR   PT   VDD VDD sg13_lv_pmos w=832u l=0.5u ng=16 as=173.68p ad=158.08p ps=942.68u pd=838.08u ; 500 uA
XMP1B VB1  PT   VDD VDD sg13_lv_pmos w=520u l=0.5u ng=10 as=114.4p ad=98.8p ps=628.4u pd=523.8u  ; 300 uA, also charges the port's DC block
XMP2  P2D  PT   VDD VDD sg13_lv_pmos w=520u l=0.5u ng=10 as=114.4p ad=98.8p ps=628.4u pd=523.8u  ; 300 uA

* drain level, just under half of VO
* A divider of the output's own level puts D in the middle of the gain stage's stack at every
* corner, because the drop on RL moves with the corner.
XRVT  VO   VD   VSS rppd w=0.5u l=100u                                                      ; 53 kohm
XRVB  VD   VDB  VSS rppd w=0.5u l=85u                                                       ; VD at 0.46 VO
XSVB  VDB  PDB  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; opens in power-down
XCVD  VD   VSS  cap_cmim w=36u l=36u                                                        ; 2 pF, 3 MHz against the RF on VO

* M1 replica at 1/8.8, drain held at VD by the reference block's loop
* Four instances, because the kit draws the channel-length mismatch once per instance and this
* pair of M1 and its replica sets most of the step error from setting 1 to 2 under mismatch.
XMR11 DR   VB1  VSS VSS sg13_lv_nmos w=10.26u l=0.13u ng=1 as=3.4884p ad=3.4884p ps=21.2u pd=21.2u
XMR12 DR   VB1  VSS VSS sg13_lv_nmos w=10.26u l=0.13u ng=1 as=3.4884p ad=3.4884p ps=21.2u pd=21.2u
XMR13 DR   VB1  VSS VSS sg13_lv_nmos w=10.26u l=0.13u ng=1 as=3.4884p ad=3.4884p ps=21.2u pd=21.2u
XMR14 DR   VB1  VSS VSS sg13_lv_nmos w=10.26u l=0.13u ng=1 as=3.4884p ad=3.4884p ps=21.2u pd=21.2u

* VB1 on a diode, trimmed by a shunt
XMDB  VB1  VB1  VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMSH  VB1  G1   VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* VB3 at top gain, from a resistor and a shunt that hold D at VD
* No PMOS copy fits between VDD and VB3 there, which sits a Vgs above D.
XSRA  R3A  ATT  VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XSRP  R3B  PD   R3A VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XR3   R3B  VB3  VSS rppd w=1u l=7u                                                           ; 2 kohm
XMH   VB3  G3H  VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.68u

* VB3 in settings 2 to 4, over an M3 replica and an S4 replica at 1/15
* The M3 replica is two instances for the same reason. They are 5.4 um rather than 5 um,
* because narrow fingers carry less current per um, and that width sets the lowest setting's gain.
* MP2 is steered rather than switched off, so PT sees no step at a change of setting.
XS2A  P2D  HG   VB3 VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=8.8p ad=7.6p ps=49.4u pd=39.8u
XS2H  P2D  HG   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMR3B VB3  VB3  DB  VSS sg13_lv_nmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
XMR3C VB3  VB3  DB  VSS sg13_lv_nmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
XS4R  DB   ATT  VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u        ; S4 at 1/15

* power-down
* Each gate line is driven to its off rail, so no copy or replica is left to leak down a
* slowly discharging diode, and VB1 also empties the port's DC block through R_B1.
XPN   PDB  PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPP   PDB  PD   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUR   PR   PDB  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUT   PT   PDB  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDN   VBN  PD   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1   VB1  PD   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u        ; with R_B1, 0.1 us on the port's 100 pF
XD3   VB3  PD   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDD   DR   PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; DR as D in the core
XDG1  G1   PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDG3  G3H  PD   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass
XCB1  VB1  VSS  cap_cmim w=26u l=26u
XCB3  VB3  VSS  cap_cmim w=26u l=26u
.ends bias
