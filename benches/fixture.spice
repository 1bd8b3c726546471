*-------------------------------------------------------------------------------
* fixture.spice   port, load, reference and gain-pin drivers
*-------------------------------------------------------------------------------

* 50 ohm port behind the external DC block
* The port resistor is noiseless, so the noise bench reads the added noise alone.
Rport src  port 50 noisy=0
Cblock port rfin 100p

* mixer input standing in as the load
XRload load 0 0 rsil w=2u l=27.3u
Cload  load 0 150f

* reference current, a parameter so that a row's at = {iref = [...]} reaches it
* A command bench sets it again after this file from SIGNOFF_IREF (measurement/command.py).
.param iref = 100u
Iref vdd iref {iref}

* gain pins at CMOS levels, code held on chg .. ct3 (0 or 1)
Bhg  hg  0 v = v(vdd)*v(chg)
Batt att 0 v = v(vdd)*v(catt)
Bt1  t1  0 v = v(vdd)*v(ct1)
Bt2  t2  0 v = v(vdd)*v(ct2)
Bt3  t3  0 v = v(vdd)*v(ct3)

* port select and power-down, held on cz75 and cpd
Bz75 z75 0 v = v(vdd)*v(cz75)
Bpd  pd  0 v = v(vdd)*v(cpd)
