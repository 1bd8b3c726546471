*-------------------------------------------------------------------------------
* attenuator.spice   switched cap_cmim ladder into the cascode gate
*-------------------------------------------------------------------------------
.subckt attenuator VSS RFIN G3 HG T1 T2 T3

* divider ladder, 75 fF cap_cmim units
* Every unit is its own instance, so the layout and the mismatch run see the same array.
XCA1  RFIN TAP2 cap_cmim w=7u l=7u                                              ; 9 units, 0.67 pF
XCA2  RFIN TAP2 cap_cmim w=7u l=7u
XCA3  RFIN TAP2 cap_cmim w=7u l=7u
XCA4  RFIN TAP2 cap_cmim w=7u l=7u
XCA5  RFIN TAP2 cap_cmim w=7u l=7u
XCA6  RFIN TAP2 cap_cmim w=7u l=7u
XCA7  RFIN TAP2 cap_cmim w=7u l=7u
XCA8  RFIN TAP2 cap_cmim w=7u l=7u
XCA9  RFIN TAP2 cap_cmim w=7u l=7u
XCB1  TAP2 TAP3 cap_cmim w=7u l=7u                                              ; 7 units
XCB2  TAP2 TAP3 cap_cmim w=7u l=7u
XCB3  TAP2 TAP3 cap_cmim w=7u l=7u
XCB4  TAP2 TAP3 cap_cmim w=7u l=7u
XCB5  TAP2 TAP3 cap_cmim w=7u l=7u
XCB6  TAP2 TAP3 cap_cmim w=7u l=7u
XCB7  TAP2 TAP3 cap_cmim w=7u l=7u
XCD1  TAP3 BOT  cap_cmim w=7u l=7u                                              ; 8 units, steps 2 to 3 and 3 to 4 near 6.6 dB
XCD2  TAP3 BOT  cap_cmim w=7u l=7u
XCD3  TAP3 BOT  cap_cmim w=7u l=7u
XCD4  TAP3 BOT  cap_cmim w=7u l=7u
XCD5  TAP3 BOT  cap_cmim w=7u l=7u
XCD6  TAP3 BOT  cap_cmim w=7u l=7u
XCD7  TAP3 BOT  cap_cmim w=7u l=7u
XCD8  TAP3 BOT  cap_cmim w=7u l=7u

* ladder ground, closed in settings 3 and 4
* The ladder floats in settings 1 and 2, where it would only load RFIN.
XS6   BOT  T2   VSS  VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS7   BOT  T3   VSS  VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* tap switches
XS1   X    T1   RFIN VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS2   X    T2   TAP2 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS3   X    T3   TAP3 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS5   X    HG   VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; grounds X at top gain

* coupling into G3
XCC1  X    G3   cap_cmim w=7u l=7u                                              ; 17 units, k1 near 0.63, step 1 to 2 near 6.2 dB at tt
XCC2  X    G3   cap_cmim w=7u l=7u
XCC3  X    G3   cap_cmim w=7u l=7u
XCC4  X    G3   cap_cmim w=7u l=7u
XCC5  X    G3   cap_cmim w=7u l=7u
XCC6  X    G3   cap_cmim w=7u l=7u
XCC7  X    G3   cap_cmim w=7u l=7u
XCC8  X    G3   cap_cmim w=7u l=7u
XCC9  X    G3   cap_cmim w=7u l=7u
XCC10 X    G3   cap_cmim w=7u l=7u
XCC11 X    G3   cap_cmim w=7u l=7u
XCC12 X    G3   cap_cmim w=7u l=7u
XCC13 X    G3   cap_cmim w=7u l=7u
XCC14 X    G3   cap_cmim w=7u l=7u
XCC15 X    G3   cap_cmim w=7u l=7u
XCC16 X    G3   cap_cmim w=7u l=7u
XCC17 X    G3   cap_cmim w=7u l=7u

* DC returns
XRT2  TAP2 VSS  VSS rppd w=0.5u l=96u                                                       ; 50 kohm
XRT3  TAP3 VSS  VSS rppd w=0.5u l=96u
XRX   X    VSS  VSS rppd w=0.5u l=96u
XRBT  BOT  VSS  VSS rppd w=0.5u l=96u
.ends attenuator
