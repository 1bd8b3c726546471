* coaxpga saturation margins in the four settings
.include $ROOT/cells/coaxpga.spice
.include $ROOT/benches/fixture.spice

Vdd  vdd 0 {vdd}
Vchg  chg  0 1
Vcatt catt 0 0
Vct1  ct1  0 0
Vct2  ct2  0 0
Vct3  ct3  0 0

Vs src 0 dc 0

Xdut rfin load hg att t1 t2 t3 iref vdd 0 coaxpga

.control
* devices of the undrawn blocks that carry bias current in every setting
set always = ( xbuffer.xmb.nsg13_lv_nmos xbuffer.xmsb.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xpsr.nsg13_lv_pmos xbias.xpn0.nsg13_lv_pmos xbias.xpst.nsg13_lv_pmos xbias.xmp1.nsg13_lv_pmos xbias.xmp2.nsg13_lv_pmos xbias.xmr3a.nsg13_lv_nmos xbias.xmr3b.nsg13_lv_nmos )
* and those that are on at top gain only
set topgain = ( xmatch.xm2.nsg13_lv_nmos xmatch.xms.nsg13_lv_nmos xbias.xmr11.nsg13_lv_nmos xbias.xmr12.nsg13_lv_nmos )

let worst = 10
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
  op

  set devices = ( $always )
  if setting eq 1
    set devices = ( $always $topgain )
  end
  foreach device $devices
    set vds = "@n.xdut.{$device}[vds]"
    set vdsat = "@n.xdut.{$device}[vdss]"
    let margin = abs($vds) - abs($vdsat)
    echo "margin $&setting $device $&margin"
    if margin lt worst
      let worst = margin
    end
  end

  * core devices from their nets
  * The core is drawn, and its extracted devices carry other names, so Vdsat comes from the
  * replicas in the bias block, which run at the same current density.
  let cascode = v(xdut.vo) - v(xdut.d) - @n.xdut.xbias.xmr3b.nsg13_lv_nmos[vdss]
  echo "margin $&setting cascode $&cascode"
  if cascode lt worst
    let worst = cascode
  end
  if setting eq 1
    let input = v(xdut.d) - @n.xdut.xbias.xmr11.nsg13_lv_nmos[vdss]
    echo "margin $&setting input $&input"
    if input lt worst
      let worst = input
    end
  end

  let setting = setting + 1
end
let headroom_min_mv = 1e3*worst
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
