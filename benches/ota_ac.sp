ota_ac: differential and common-mode loop gain of the integrator OTA

.include ../cells/integrator.spice

.param state=1 chop=0 vinj=0 iinj=0 vcmac=0
.include ota_load.spice

.control
set names = ( sp open reset )
set pm_worst = 1000
set cm_pm_worst = 1000
set gain_worst = 1000

foreach st 1 2 3
  set name = $names[$st]
  alterparam state = $st

  * operating point
  alterparam vinj = 0
  alterparam iinj = 0
  alterparam vcmac = 0
  reset
  op
  let idd = (i(vddota) - i(vibota)) * 1e6
  let ib_ua = i(vibota) * 1e6
  let vos = -(v(ota_sp) - v(ota_sn)) * 1e3
  let vocm = (v(op) + v(on)) / 2
  let vicm = (v(sp) + v(sn)) / 2
  echo "op $name: output cm $&vocm V, input cm $&vicm V"

  * The reference current is the bias block's, so it is left out of the ota's own current.
  if $st = 3
    echo "ota_idd_ua = $&idd"
    echo "ota_bias_ua = $&ib_ua"
    echo "vos_mv = $&vos"
  end

  * voltage injection
  alterparam vinj = 0.5
  reset
  ac dec 40 0.1 1e9
  let vd_in = v(ota_sp) - v(ota_sn)
  let tv = -(v(sp) - v(sn)) / vd_in
  let adb = db((v(op) - v(on)) / vd_in)
  set vplot = $curplot

  * current injection, then Tian's combination of both runs
  alterparam vinj = 0
  alterparam iinj = 0.5
  reset
  ac dec 40 0.1 1e9
  let iy = i(vproben) - i(vprobep)
  let ti = (1 - iy) / iy
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * ph(t)
  wrdata loop_gain_{$name}.txt tdb tph
  meas ac ugf when tdb=0 fall=1 > /dev/null
  meas ac phase find tph at=ugf > /dev/null

  * a phase past -180 degrees wraps, so a margin above 180 is read as negative
  let pm = 180 + phase
  if pm > 180
    let pm = pm - 360
  end
  let gain = {$vplot}.adb[0]
  let ugf_mhz = ugf / 1e6
  echo "gain_{$name}_db = $&gain"
  echo "pm_{$name}_deg = $&pm"
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  if gain < $gain_worst
    set gain_worst = "$&gain"
  end
  if pm < $pm_worst
    set pm_worst = "$&pm"
    set ugf_worst = "$&ugf_mhz"
  end

  * The common-mode loop closes inside the ota, so it is opened at the amplifier's reference
  * gate instead. With VCM driven, the amplifier sees VCM - cmsense, and the loop gain is
  * cmsense / (VCM - cmsense). This reads 1 to 2.5 degrees above a probe placed in the sense
  * line of a copy of the cell.
  alterparam iinj = 0
  alterparam vcmac = 1
  reset
  ac dec 40 0.1 1e9
  let vs = v(xota.cmsense)
  let tcm = vs / (v(vcm) - vs)
  let tcmdb = db(tcm)
  let tcmph = 180 / pi * ph(tcm)
  meas ac cmugf when tcmdb=0 fall=1 > /dev/null
  meas ac cmphase find tcmph at=cmugf > /dev/null
  let cmpm = 180 + cmphase
  if cmpm > 180
    let cmpm = cmpm - 360
  end
  let cmugf_mhz = cmugf / 1e6
  echo "cm_pm_{$name}_deg = $&cmpm"
  echo "cm_ugf_{$name}_mhz = $&cmugf_mhz"
  if cmpm < $cm_pm_worst
    set cm_pm_worst = "$&cmpm"
  end
end

echo "gain_db = $gain_worst"
echo "pm_deg = $pm_worst"
echo "ugf_mhz = $ugf_worst"
echo "cm_pm_deg = $cm_pm_worst"
.endc
.end
