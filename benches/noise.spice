* coaxpga noise figure at top gain
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0

Vs src 0 0 ac 1

Xdut rfin load hg att t1 t2 t3 iref vdd 0 coaxpga

.control
noise v(load) vs lin 45 0.3g 2.5g 1
setplot noise1

* noise factor against a 290 K source
* The port resistor is noiseless, so inoise holds the added noise alone. An instance temp on a
* plain resistor is read as a rise over the circuit temperature by this ngspice.
let source = 4*1.380649e-23*290*50
let factor = 1 + inoise_spectrum^2/source
let nf = 10*log10(factor)
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf
let nf_max_db = vecmax(nf)
echo "nf_max_db = $&nf_max_db"
let last = length(frequency) - 1
let nf_2g5_db = nf[last]
let nf_0g3_db = nf[0]
echo "nf_2g5_db = $&nf_2g5_db"
echo "nf_0g3_db = $&nf_0g3_db"
.endc
.end
