* coaxpga active-feedback loop gain, Tian's probe at VO
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0

Vs src 0 dc 0

* the top level, with the loop opened between the gain stage and the follower
Xcore   vdd 0 rfin g3 vo hg att vb1 vb3 t1 t2 t3 d core
Xmatch  vdd 0 rfin x hg att vbn vbf match
Xref    vdd 0 iref sr st pr pt reference
Xbias   vdd 0 hg att pr pt sr st vb1 vb3 vbn vbf bias
Xbuffer vdd 0 vo load vbn vbf buffer
Xwires  rfin vo load vb1 vb3 vbn vbf pr pt sr st 0 wires

* probe, plus terminal on the follower side
* The port is either the 50 ohm source or left open (1 Tohm).
Vi x vo dc 0 ac 1
Ii 0 x  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

let setting = 1
while setting le 4
  if setting eq 2
    alter vchg dc=0
    alter vcatt dc=1
    alter vct1 dc=1
  end
  if setting eq 3
    alter vct1 dc=0
    alter vct2 dc=1
  end
  if setting eq 4
    alter vct2 dc=0
    alter vct3 dc=1
  end

  foreach port 50 1e12
    alter rport $port

    * voltage injection, then current injection
    alter vi ac=1
    alter ii ac=0
    ac dec 20 1meg 50g
    set voltage_run = $curplot
    alter vi ac=0
    alter ii ac=1
    ac dec 20 1meg 50g
    set current_run = $curplot

    let v1 = {$voltage_run}.v(x)
    let i1 = {$voltage_run}.i(vi)
    let v2 = {$current_run}.v(x)
    let i2 = {$current_run}.i(vi)
    if $port eq 50
      wrdata stab_setting{$&setting}_matched.txt v1 i1 v2 i2
    else
      wrdata stab_setting{$&setting}_open.txt v1 i1 v2 i2
    end
  end
  let setting = setting + 1
end
.endc
.end
