* coaxpga noise shares at top gain, device by device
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
noise v(load) vs lin 45 0.3g 2.5g 1
setplot noise1

* noise factor against a 290 K source
* The port resistor is noiseless, so inoise holds the added noise alone. An instance temp on a
* plain resistor is read as a rise over the circuit temperature by this ngspice.
let source = 4*1.380649e-23*290*50
let factor = 1 + inoise_spectrum^2/source
let nf = 10*log10(factor)
let nf_max_db = vecmax(nf)
let last = length(frequency) - 1
let nf_2g5_db = nf[last]
let nf_0g3_db = nf[0]

* shares of the noise factor at 2.5 GHz, device by device
let added = factor[last] - 1
let total = onoise_spectrum[last]^2
let f_m1 = added*onoise_n.xdut.xcore.xstage.xm1.nsg13_lv_nmos[last]^2/total
let f_m3 = added*onoise_n.xdut.xcore.xstage.xm3.nsg13_lv_nmos[last]^2/total
let f_s4 = added*onoise_n.xdut.xcore.xstage.xs4.nsg13_lv_nmos[last]^2/total
let f_rl = added*onoise_n.xdut.xcore.xstage.xrl.nr1[last]^2/total
let f_rb1 = added*onoise_n.xdut.xcore.xstage.xrb1.nr1[last]^2/total
let f_sb1 = added*(onoise_n.xdut.xcore.xstage.xsb1.nsg13_lv_nmos[last]^2 + onoise_n.xdut.xcore.xstage.xsb1p.nsg13_lv_pmos[last]^2)/total
let f_rb3 = added*onoise_n.xdut.xcore.xstage.xrb3.nr1[last]^2/total
let f_m2 = added*onoise_n.xdut.xmatch.xm2.nsg13_lv_nmos[last]^2/total
let f_rf = added*onoise_n.xdut.xmatch.xrf.nr1[last]^2/total
let f_sf = added*onoise_n.xdut.xmatch.xsf.nsg13_lv_nmos[last]^2/total
let f_sink = added*onoise_n.xdut.xmatch.xms.nsg13_lv_nmos[last]^2/total
let f_rg2 = added*onoise_n.xdut.xmatch.xrg2.nr1[last]^2/total
let f_mb = added*onoise_n.xdut.xbuffer.xmb.nsg13_lv_nmos[last]^2/total
let f_sinkb = added*onoise_n.xdut.xbuffer.xmsb.nsg13_lv_nmos[last]^2/total
let f_rgb = added*onoise_n.xdut.xbuffer.xrgb.nr1[last]^2/total
let f_load = added*onoise_n.xrload.nr1[last]^2/total
echo "share_m1 = $&f_m1"
echo "share_m3 = $&f_m3"
echo "share_s4 = $&f_s4"
echo "share_rl = $&f_rl"
echo "share_rb1 = $&f_rb1"
echo "share_sb1 = $&f_sb1"
echo "share_rb3 = $&f_rb3"
echo "share_m2 = $&f_m2"
echo "share_rf = $&f_rf"
echo "share_sf = $&f_sf"
echo "share_sink = $&f_sink"
echo "share_rg2 = $&f_rg2"
echo "share_mb = $&f_mb"
echo "share_sink_buffer = $&f_sinkb"
echo "share_rgb = $&f_rgb"
echo "share_load = $&f_load"
.endc
.end
