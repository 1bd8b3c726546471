* coaxpga reference and bias levels at top gain, with a copy of the input pair
.include $ROOT/cells/reference.spice
.include $ROOT/cells/bias.spice

Vdd  vdd 0 {vdd}

* reference current, a parameter for a row's at
.param iref = 100u
Iref vdd iref {iref}

* top-gain code
Vhg  hg  0 {vdd}
Vatt att 0 0

Xref  vdd 0 iref sr st pr pt vd dr d g1 g3h 0 reference
Xbias vdd 0 hg att pr pt sr st vb1 vb3 vbn vbf hold vd dr g1 g3h 0 bias

* input device and cascode of the gain stage, drain held at 0.7 V
XM1   d    vb1 0 0 sg13_lv_nmos w=360u l=0.13u ng=36 as=71.4p ad=68.4p ps=394u pd=374u
XM3   d3   vb3 d 0 sg13_lv_nmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u
Vhold hold 0   0.7
Vm1   hold d3  0

.control
op
let vb1_v = v(vb1)
let vb3_v = v(vb3)
let vbn_v = v(vbn)
let vbf_v = v(vbf)
let m1_current_ma = 1e3*i(vm1)
echo "vb1_v = $&vb1_v"
echo "vb3_v = $&vb3_v"
echo "vbn_v = $&vbn_v"
echo "vbf_v = $&vbf_v"
echo "m1_current_ma = $&m1_current_ma"
.endc
.end
