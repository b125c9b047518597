ota_ac: differential and common-mode loop gain of the integrator OTA

.include ../cells/integrator.spice

* state 1 has SNS on SP, state 2 has SNS open, state 3 has the reset switches closed
.param state=1 chop=0 vinj=0 iinj=0 vcmac=0 iref=1u

* supplies and references
vsupply vdd 0 {vdd}
vddota vdd vdd_ota 0
ibias ib 0 {iref}
cwib ib 0 50f $ wire estimate
vcmsrc vcm_src 0 dc {vcm} ac {vcmac}
rvcm vcm_src vcm 1k
vkeep keep 0 {vcm}
vplate plate 0 0

* logic levels through a source impedance
vch ch_src 0 {chop*vdd}
rch ch_src ch 1k
vchb chb_src 0 {(1-chop)*vdd}
rchb chb_src chb 1k
vrst rst_src 0 {state==3 ? vdd : 0}
rrst rst_src rsti 1k
vp2 p2_src 0 {state==1 ? vdd : 0}
rp2 p2_src p2 1k
vp2b p2b_src 0 {state==1 ? 0 : vdd}
rp2b p2b_src p2b 1k

* ota and its feedback network
xota vdd_ota 0 vcm ib ota_sp ota_sn op on ch chb ota
xfeedback vdd 0 sp sn op on rsti integrator_feedback

* loop probes at the ota inputs
vprobep ota_sp sp dc 0 ac {vinj}
vproben ota_sn sn dc 0 ac {vinj} 180
iprobep 0 sp dc 0 ac {iinj}
iproben 0 sn dc 0 ac {iinj} 180

* The summing nodes see only capacitors and gates, so a resistor across each CINT sets
* their dc level. Its pole lies near 60 Hz, four decades below the unity-gain frequency.
rdcp sp on 100meg
rdcn sn op 100meg

* sense node stand-in behind a transfer switch
xmsnsn sp p2 sns 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnsp sp p2b sns vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsns0 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns1 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns2 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns3 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns4 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns5 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns6 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns7 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
rsns sns keep 100meg

* keepers
xckeepp sp keep sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xckeepn sn keep sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* comparator input and wiring
ccmpp op 0 30f
ccmpn on 0 30f
cwop op 0 50f $ wire estimate
cwon on 0 50f $ wire estimate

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
  let idd = (i(vddota) - @ibias[dc]) * 1e6
  let vos = -(v(ota_sp) - v(ota_sn)) * 1e3
  let vocm = (v(op) + v(on)) / 2
  let vicm = (v(sp) + v(sn)) / 2
  echo "op $name: output cm $&vocm V, input cm $&vicm V"

  * The reference current is the bias block's, so it is left out of the ota's own current.
  if $st = 3
    echo "ota_idd_ua = $&idd"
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
