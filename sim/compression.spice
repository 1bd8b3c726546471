* coaxpga input 1 dB compression at 1.5 GHz in settings 1 and 4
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

* amplitude set by the sweep, -30 dBm available here
Vs src 0 0 sin(0 20m 1.5g)

Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga

.save v(src) v(port) v(load)
.options method=gear reltol=1e-4

.control
* Every level must start from a true operating point, so ngspice's fallback to a
* transient operating point is turned off (final time 0).
optran 1 1 1 0 0 0

set wr_singlescale
set wr_vecnames

* ---- Sweep of available power ------------------------------------------------
* Every level is a new transient from the operating point, analysed over the 21 periods
* from 100 to 114 ns, once the AC-coupled nodes have settled. The data start at 99 ns,
* because ngspice saves its first point a little after tstart. The gain found here only
* steers the sweep, and the figures come from the post script.
foreach setting 1 4
  * levels in dBm
  if $setting = 1
    set levels = ( -35 -25 -20 -17 -14 -12 -10 -8 -6 -4 -2 0 )
  else
    alter vchg dc=0
    alter vcatt dc=1
    alter vct3 dc=1
    set levels = ( -20 -10 0 5 8 10 12 14 16 18 20 )
  end
  set first = 1
  set refined = 0

  foreach level $levels
    let amplitude = sqrt(0.4*10^($level/10))
    alter @vs[sin] = [ 0 $&amplitude 1.5g ]
    tran 20p 114n 99n 20p
    wrdata compression{$setting}_{$level}.txt v(src) v(port) v(load)
    linearize v(port) v(load)
    let phase = 2*pi*1.5g*time[50,749]
    let wave_in = v(port)[50,749]
    let wave_out = v(load)[50,749]
    let tone_in = sqrt(mean(wave_in*cos(phase))^2 + mean(wave_in*sin(phase))^2)
    let tone_out = sqrt(mean(wave_out*cos(phase))^2 + mean(wave_out*sin(phase))^2)
    let gain = db(tone_out/tone_in)
    echo "setting $setting at $level dBm: $&gain dB"
    if $first = 1
      set small = "$&gain"
      set first = 0
    end
    let drop = $small - gain

    * Sweep on to 1.25 dB down, so the post script sees the 1 dB point inside the sweep even
    * where its DFT and this one differ slightly. Then one more level near the point.
    if drop > 1.25
      let estimate = $last + ($level - $last)*(1 - $last_drop)/(drop - $last_drop)
      let estimate = floor(10*estimate + 0.5)/10
      set refine = "$&estimate"
      set refined = 1
      destroy all
      break
    end
    set last = $level
    set last_drop = "$&drop"
    destroy all
  end

  * ---- Refinement -------------------------------------------------------------
  if $refined = 1
    let amplitude = sqrt(0.4*10^($refine/10))
    alter @vs[sin] = [ 0 $&amplitude 1.5g ]
    tran 20p 114n 99n 20p
    wrdata compression{$setting}_{$refine}.txt v(src) v(port) v(load)
    destroy all
  end
end
.endc
.end
