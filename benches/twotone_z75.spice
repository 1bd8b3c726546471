* coaxpga two-tone intermodulation in the lowest setting, from 75 ohm
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 0
Vcatt catt 0 1
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 1
Vcz75 cz75 0 1
Vcpd  cpd  0 0

* two tones of -15 dBm available each from 75 ohm
Vs1 tone 0   0 sin(0 0.13774 1.50g)
Vs2 src  tone 0 sin(0 0.13774 1.55g)

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(port) v(load)
.options method=gear reltol=1e-4

.control
alter rport 75
set wr_singlescale
set wr_vecnames
tran 4p 70n 45n 8p
wrdata twotone.txt v(port) v(load)
.endc
.end
