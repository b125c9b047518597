ota_start: OTA bias settled before the integrator reset ends

.include ../cells/integrator.spice

* supply ramp through a board impedance, as on the converter bench
vramp ramp 0 pwl(0 0 5u {vdd})
rsupply ramp vdd 2
cdecouple vdd 0 10n
vcm_s vcm_ramp 0 pwl(0 0 5u {vcm})
rvcm vcm_ramp vcm 100
cvcm vcm 0 10n

* reset as the sequencer gives it: rst_n released at 25 us, two frames after it
.param t_release = {25u + 2*16/960k}
vrst rst_src 0 pwl(0 0 5u {vdd} {t_release} {vdd} {t_release + 2n} 0)
rrst rst_src rsti 200

* bias block, ota in its integrator, comparator reference diode
xbias vdd 0 ib ibcmp bias
cwib ib 0 100f $ wire estimate
xcmpref ibcmp ibcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vddota vdd vdd_ota 0
vch ch 0 0
vchb chb_src 0 pwl(0 0 5u {vdd})
rchb chb_src chb 1k
xintegrator vdd_ota 0 vcm ib sp sn op on ch chb rsti integrator

.options method=gear

.control
save i(vddota)
tran 50n 150u uic

* current at the end of the run, then the last time before the release that it sat more than
* 1% away from it; the release itself moves the outputs, which is not a bias transient
let last = length(time) - 1
let settled = i(vddota)[last]
let away = abs(i(vddota) - settled) - 0.01 * abs(settled)
if abs(settled) < 5u
  let away = away + 1
end
let time_us = time * 1e6
setscale time_us
let release_us = 1e6 * (25e-6 + 2 * 16 / 960e3)
let window_us = release_us - 0.2
meas tran away_end find away at=window_us > /dev/null
if away_end > 0
  let ota_settle_us = release_us
else
  meas tran ota_settle_us when away=0 cross=last from=0 to=window_us > /dev/null
end
let ota_ua = settled * 1e6
echo "ota_settle_us = $&ota_settle_us"
echo "ota_settled_ua = $&ota_ua"
.endc
.end
