* coaxpga supply current, gain and S11 at every code of the gain pins
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 0
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0
Vcz75 cz75 0 0
Vcpd  cpd  0 0

Vs src 0 dc 0 ac 1

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(vdd) i(vdd) v(src) v(port) v(load)

.control
* A code without an operating point must fail the run, so ngspice's fallback to a
* transient operating point is turned off (final time 0).
optran 1 1 1 0 0 0

* ---- Codes 0 to 31 of {HG, ATT, T1, T2, T3} -----------------------------------
set drift = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $code
  let hg = floor(code/16)
  let att = floor(code/8) - 2*floor(code/16)
  let t1 = floor(code/4) - 2*floor(code/8)
  let t2 = floor(code/2) - 2*floor(code/4)
  let t3 = code - 2*floor(code/2)
  alter vchg dc=$&hg
  alter vcatt dc=$&att
  alter vct1 dc=$&t1
  alter vct2 dc=$&t2
  alter vct3 dc=$&t3

  * supply current
  * The transient starts from the operating point, so 100 ns will do. The mean is taken
  * over the last 50 ns, and its two halves are compared to show that it has settled.
  tran 1n 100n
  linearize i(vdd)
  let idd = -1e3*i(vdd)
  let idd_mean = mean(idd[50,100])
  let change = 1e3*abs(mean(idd[75,100]) - mean(idd[50,75]))
  if change > $drift
    set drift = "$&change"
  end
  set current = "$&idd_mean"

  * gain and S11
  ac lin 1 1.5g 1.5g
  let gain = db(v(load)/v(port))
  let s11 = db(2*v(port)/v(src) - 1)
  echo "idd_c{$code}_ma = $current"
  echo "gain_c{$code}_db = $&gain"
  echo "s11_c{$code}_db = $&s11"
  destroy all
end

* largest change of the mean current between the halves of its window
echo "idd_drift_ua = $drift"
.endc
.end
