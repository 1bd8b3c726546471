* match follower loss from VO to FB at top gain
.include $ROOT/cells/match.spice

Vdd  vdd 0 {vdd}
Vhg  hg  0 {vdd}
Vatt att 0 0

* VO near the amplifier's level
Vvo vo 0 dc 0.7 ac 1

* The bias block's fixed copies of the reference current, a parameter for a row's at.
.param iref = 100u

* sink gate line, as the bias block makes it
Ibn  vdd vbn {iref}
XMN0 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* follower gate level, 30 mV under VDD
XRBF vdd vbf 0 rppd w=2u l=1.8u
Ibf  vbf 0 {iref}

* port behind its DC block, RFIN held near M1's gate level
Rport src  port 50 noisy=0
Cblock port rfin 100p
Vs    src  0 0
Vrfin bias 0 0.5
Rrfin bias rfin 100k

Xdut vdd 0 rfin vo hg att vbn vbf 0 0 match

.control
op
let fb_v = v(xdut.fb)
echo "fb_v = $&fb_v"

ac lin 1 2.5g 2.5g
let match_follower_2g5_db = db(v(xdut.fb)/v(vo))
echo "match_follower_2g5_db = $&match_follower_2g5_db"
.endc
.end
