* coaxpga top-setting gain after power-down is released
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0

* PD released at 20 ns, from the operating point in power-down
Vcpd  cpd  0 pwl(0 1 20n 1 21n 0)

* The chip's reference starts with the block.
Iback iref vdd pwl(0 {iref} 20n {iref} 21n 0)

* -30 dBm available at 0.3 GHz
Vs src 0 0 sin(0 20m 0.3g)

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(port) v(load)
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 100p 2.52u 0 200p
wrdata wakeup.txt v(port) v(load)
.endc
.end
