* coaxpga top-gain transient from zero supply
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 pwl(0 0 100n {vdd})
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0
Vcpd  cpd  0 0

* -30 dBm available at 1.5 GHz from 1.4 us
* The tone waits until the bias has settled, so the power-up runs on long steps. With
* trtol=1 the steps under the tone are as fine as with a 20 ps maximum step.
Vs src 0 0 sin(0 20m 1.5g 1.4u)

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(port) v(load)
.options method=gear reltol=1e-4 trtol=1

.control
set wr_singlescale
set wr_vecnames
tran 20p 1.5213333u 1.49u 1n uic
wrdata tran.txt v(port) v(load)
.endc
.end
