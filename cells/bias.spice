*-------------------------------------------------------------------------------
* bias.spice   bias copies and replica stacks
*-------------------------------------------------------------------------------
.subckt bias VDD VSS HG ATT PR PT SR ST VB1 VB3 VBN VBF PD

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
XMP1  VB1  PT   VDD VDD sg13_lv_pmos w=416u l=0.5u ng=8 as=94.64p ad=79.04p ps=523.6u pd=419u   ; 250 uA
XMP2  VB3  PT   VDD VDD sg13_lv_pmos w=520u l=0.5u ng=10 as=114.4p ad=98.8p ps=628.4u pd=523.8u   ; weak inversion for a low Vdsat under VB3

* replica stack for VB1, M1 at 1/18 and M3 at 1/15
* The M1 replica takes its gate from the top of the stack, a low-voltage cascode mirror for M1.
* It is two instances, because the kit draws the channel-length mismatch once per instance.
XMR3A VB1  VB3  DR  VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMR11 DR   VB1  VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMR12 DR   VB1  VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* VB3, over the drain level at top gain and over an S4 replica otherwise
XMR3B VB3  VB3  DB  VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XRD   DB   DH   VSS rsil w=1u l=130u                                                         ; D near 0.25 V, follows the reference voltage
XSH   DH   HG   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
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

* bypass
XCB1  VB1  VSS  cap_cmim w=26u l=26u
XCB3  VB3  VSS  cap_cmim w=26u l=26u
.ends bias
