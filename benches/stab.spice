* coaxpga active-feedback loop gain, Tian's probe at VO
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

* the top level, with the loop opened between the gain stage and the follower
Xcore   vdd 0 rfin g3 vo hg att vb1 vb3 t1 t2 t3 d pd core
Xmatch  vdd 0 rfin x hg att vbn vbf z75 pd match
Xref    vdd 0 iref sr st pr pt vd dr d g1 g3h pd reference
Xbias   vdd 0 hg att pr pt sr st vb1 vb3 vbn vbf vo vd dr g1 g3h pd bias
Xbuffer vdd 0 vo load vbn vbf pd buffer
Xwires  rfin vo load vb1 vb3 vbn vbf pr pt sr st d vd dr g1 g3h 0 wires

* probe, plus terminal on the follower side
* The port is the 50 ohm source or left open (1 Tohm), then the 75 ohm source or open with
* the 75 ohm match selected.
Vi x vo dc 0 ac 1
Ii 0 x  dc 0 ac 0

* Each of the 32 sweeps solves its own operating point. The first Newton attempt never
* converges on this circuit, so it is skipped, and gmin steps of 3 take half the iterations of
* steps of 10 to the same point.
.options noopiter gminfactor=3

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

  foreach case 1 2 3 4
    if $case eq 1
      alter rport 50
      alter vcz75 dc=0
      set name = matched
    end
    if $case eq 2
      alter rport 1e12
      set name = open
    end
    if $case eq 3
      alter rport 75
      alter vcz75 dc=1
      set name = matched_z75
    end
    if $case eq 4
      alter rport 1e12
      set name = open_z75
    end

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
    wrdata stab_setting{$&setting}_{$name}.txt v1 i1 v2 i2
  end
  let setting = setting + 1
end
.endc
.end
