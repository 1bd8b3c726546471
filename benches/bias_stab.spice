* coaxpga bias loops, Tian's probe at each feedback input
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

* the top level, with the reference loops opened at the reference block's inputs and the
* drain-level loops at the shunt gates, where every path of each loop passes
Xcore   vdd 0 rfin g3 vo hg att vb1 vb3 t1 t2 t3 d pd core
Xmatch  vdd 0 rfin vo hg att vbn vbf z75 pd match
Xref    vdd 0 iref sr_in st_in pr pt vd dr d g1 g3h pd reference
Xbias   vdd 0 hg att pr pt sr st vb1 vb3 vbn vbf vo vd dr g1_in g3h_in pd bias
Xbuffer vdd 0 vo load vbn vbf pd buffer
Xwires  rfin vo load vb1 vb3 vbn vbf pr pt sr st d vd dr g1 g3h 0 wires

* probes, plus terminal on the amplifier input side
Vir sr_in sr dc 0 ac 0
Iir 0 sr_in  dc 0 ac 0
Vit st_in st dc 0 ac 0
Iit 0 st_in  dc 0 ac 0
Vig1 g1_in g1 dc 0 ac 0
Iig1 0 g1_in  dc 0 ac 0
Vig3 g3h_in g3h dc 0 ac 0
Iig3 0 g3h_in  dc 0 ac 0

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

  foreach loop 1 2 3 4
    if $loop eq 1
      set name = reference
      set probe = vir
      set current = iir
      set node = sr_in
    end
    if $loop eq 2
      set name = tracking
      set probe = vit
      set current = iit
      set node = st_in
    end
    if $loop eq 3
      set name = replica
      set probe = vig1
      set current = iig1
      set node = g1_in
    end
    if $loop eq 4
      set name = drain
      set probe = vig3
      set current = iig3
      set node = g3h_in
    end

    * voltage injection, then current injection
    alter $probe ac=1
    alter $current ac=0
    ac dec 20 1k 20g
    set voltage_run = $curplot
    alter $probe ac=0
    alter $current ac=1
    ac dec 20 1k 20g
    set current_run = $curplot
    alter $current ac=0

    let v1 = {$voltage_run}.v({$node})
    let i1 = {$voltage_run}.i({$probe})
    let v2 = {$current_run}.v({$node})
    let i2 = {$current_run}.i({$probe})
    wrdata stab_setting{$&setting}_{$name}.txt v1 i1 v2 i2
  end
  let setting = setting + 1
end
.endc
.end
