* coaxpga supply current and node levels in power-down
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0

* PD raised at 20 ns, from the operating point of the top setting
Vcpd  cpd  0 pwl(0 0 20n 0 21n 1)

* The chip's reference turns off with PD, so this source takes the fixture's reference
* current back from the IREF pin. The second run leaves it on, and the last two run
* setting 4 and the code with every gain pin low.
Iback iref vdd pwl(0 0 20n 0 21n {iref})

Vs src 0 dc 0

* the block's own supply and ground pins, each through its own 0 V source
Vpin  vdd  vddpin 0
Vpinss vsspin 0    0
Xdut rfin load hg att t1 t2 t3 z75 pd iref vddpin vsspin coaxpga

.options method=gear reltol=1e-4

.control
set filetype=ascii
* the reference current as a word for the alter below, read before the first run's plot
let iref_a = @iref[dc]
set iref_s = "$&iref_a"
tran 1n 3u 0 20n
write powerdown.raw

alter @iback[pwl] = [ 0 0 1 0 ]
tran 1n 3u 0 20n
write powerdown_iref.raw

* setting 4, then the illegal code with every gain pin low
alter @iback[pwl] = [ 0 0 20n 0 21n $iref_s ]
alter vchg dc=0
alter vcatt dc=1
alter vct3 dc=1
tran 1n 3u 0 20n
write powerdown_s4.raw

alter vcatt dc=0
alter vct3 dc=0
tran 1n 3u 0 20n
write powerdown_code0.raw
.endc
.end
