* coaxpga noise figure at top gain, from 50 and 75 ohm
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

.control
set wr_singlescale
set wr_vecnames

* noise factor against a 290 K source
* The port resistor is noiseless, so inoise holds the added noise alone. An instance temp on a
* plain resistor is read as a rise over the circuit temperature by this ngspice.
foreach ohms 50 75
  alter rport $ohms
  if $ohms eq 75
    alter vcz75 dc=1
    set suffix = _z75
  else
    set suffix = ""
  end
  noise v(load) vs lin 45 0.3g 2.5g 1
  setplot previous
  let source = 4*1.380649e-23*290*$ohms
  let factor = 1 + inoise_spectrum^2/source
  let nf = 10*log10(factor)
  wrdata noise{$suffix}.txt nf
  let nf_max = vecmax(nf)
  let last = length(frequency) - 1
  let nf_2g5 = nf[last]
  let nf_0g3 = nf[0]
  echo "nf_max{$suffix}_db = $&nf_max"
  echo "nf_2g5{$suffix}_db = $&nf_2g5"
  echo "nf_0g3{$suffix}_db = $&nf_0g3"
end
.endc
.end
