* coaxpga output buffer gain from VO to the mixer load
.include $ROOT/cells/buffer.spice

Vdd  vdd 0 {vdd}

* VO near the amplifier's level
Vvo  vo 0 dc 0.7 ac 1

* The bias block's fixed copies of the reference current, a parameter for a row's at.
.param iref = 100u

* sink gate line, as in the bias block
Ibn  vdd  nref {iref}
XMN0 nref nref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBN nref vbn  0 rppd w=0.5u l=19u
XCBN vbn  0    cap_cmim w=26u l=26u

* follower gate level, 30 mV under VDD
XRBF vdd  vbf  0 rppd w=2u l=1.8u
Ibf  vbf  0    {iref}

* mixer input standing in as the load
XRload load 0 0 rsil w=2u l=27.3u
Cload  load 0 150f

Xdut vdd 0 vo load vbn vbf 0 buffer

.control
op
let bo_v = v(xdut.bo)
echo "bo_v = $&bo_v"
ac lin 1 2.5g 2.5g
let buffer_gain_2g5_db = db(v(load)/v(vo))
echo "buffer_gain_2g5_db = $&buffer_gain_2g5_db"
.endc
.end
