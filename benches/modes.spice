* coaxpga gain settling after a change of setting
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}

* setting 2 from its operating point, then 1 from 20 ns, with 1 ns edges
Vchg  chg  0 pwl(0 0 20n 0 21n 1)
Vcatt catt 0 pwl(0 1 20n 1 21n 0)
Vct1  ct1  0 pwl(0 1 20n 1 21n 0)
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0
Vcpd  cpd  0 0

* -30 dBm available at 0.3 GHz
Vs src 0 0 sin(0 20m 0.3g)

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(port) v(load)
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 100p 2.02u 0 200p
wrdata modes21.txt v(port) v(load)

* setting 1 from its operating point, then 2 from 20 ns
alter @vchg[pwl]  = [ 0 1 20n 1 21n 0 ]
alter @vcatt[pwl] = [ 0 0 20n 0 21n 1 ]
alter @vct1[pwl]  = [ 0 0 20n 0 21n 1 ]
tran 100p 1.02u 0 200p
wrdata modes12.txt v(port) v(load)
.endc
.end
