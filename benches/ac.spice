* coaxpga gain and input match in the four settings, from 50 and 75 ohm
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0
Vcpd  cpd  0 0

Vs src 0 0 ac 1

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

* Each sweep solves its own operating point. The first Newton attempt never converges on this
* circuit, so it is skipped, and gmin steps of 3 take half the iterations of steps of 10 to the
* same point.
.options noopiter gminfactor=3

.control
set wr_singlescale
set wr_vecnames

* setting 1
ac lin 45 0.3g 2.5g
wrdata ac1.txt v(src) v(port) v(load) v(rfin)

* setting 2
alter vchg dc=0
alter vcatt dc=1
alter vct1 dc=1
ac lin 45 0.3g 2.5g
wrdata ac2.txt v(src) v(port) v(load) v(rfin)

* setting 3
alter vct1 dc=0
alter vct2 dc=1
ac lin 45 0.3g 2.5g
wrdata ac3.txt v(src) v(port) v(load) v(rfin)

* setting 4
alter vct2 dc=0
alter vct3 dc=1
ac lin 45 0.3g 2.5g
wrdata ac4.txt v(src) v(port) v(load) v(rfin)

* 75 ohm port, settings 4 to 1
alter rport 75
alter vcz75 dc=1
ac lin 45 0.3g 2.5g
wrdata ac4_z75.txt v(src) v(port) v(load) v(rfin)

alter vct3 dc=0
alter vct2 dc=1
ac lin 45 0.3g 2.5g
wrdata ac3_z75.txt v(src) v(port) v(load) v(rfin)

alter vct2 dc=0
alter vct1 dc=1
ac lin 45 0.3g 2.5g
wrdata ac2_z75.txt v(src) v(port) v(load) v(rfin)

alter vct1 dc=0
alter vcatt dc=0
alter vchg dc=1
ac lin 45 0.3g 2.5g
wrdata ac1_z75.txt v(src) v(port) v(load) v(rfin)
.endc
.end
