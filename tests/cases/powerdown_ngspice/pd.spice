* known supply current and node levels for the power-down measurement
* =============================================================================
* pd.spice  Reference deck for the power-down measurement tests
* =============================================================================

* The tests run it with ngspice -b in their own folder; it writes pd.raw.

.subckt leak VDD VSS IREF
R1 VDD VSS 1.2meg
R2 IREF VSS 3.5k
C1 DIP VSS 1p
R3 DIP VSS 1k
.ends leak

Vdd    vdd    0      1.2
Iref   vdd    iref   100u
Vpin   vdd    vddpin 0
Vpinss vsspin 0      0
Xdut   vddpin vsspin iref leak

* a bench node 20 mV below VSS from 1 us
Vdip   xdut.dip 0 pwl(0 0 1u 0 1.01u -20m)

.control
set filetype=ascii
tran 10n 3u
write pd.raw
.endc
.end
