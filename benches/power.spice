* coaxpga supply power in the four settings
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

Vs src 0 dc 0

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(vdd) i(vdd)

.control
* mean supply power over the last 100 ns of a 400 ns run, setting by setting
tran 1n 400n
let supply = -1e3*v(vdd)*i(vdd)
meas tran p1 avg supply from=300n to=400n
set power1 = $&p1
alter vchg dc=0
alter vcatt dc=1
alter vct1 dc=1
tran 1n 400n
let supply = -1e3*v(vdd)*i(vdd)
meas tran p2 avg supply from=300n to=400n
set power2 = $&p2
alter vct1 dc=0
alter vct2 dc=1
tran 1n 400n
let supply = -1e3*v(vdd)*i(vdd)
meas tran p3 avg supply from=300n to=400n
set power3 = $&p3
alter vct2 dc=0
alter vct3 dc=1
tran 1n 400n
let supply = -1e3*v(vdd)*i(vdd)
meas tran p4 avg supply from=300n to=400n
set power4 = $&p4

let powers = vector(4)
let powers[0] = $power1
let powers[1] = $power2
let powers[2] = $power3
let powers[3] = $power4
let power_mw = vecmax(powers)
echo "power1_mw = $power1"
echo "power2_mw = $power2"
echo "power3_mw = $power3"
echo "power4_mw = $power4"
echo "power_mw = $&power_mw"
.endc
.end
