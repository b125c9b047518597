bias start-up after a supply ramp

* supply ramp through a source impedance
vramp ramp 0 pwl(0 0 2u {vdd})
rsupply ramp vdd 10
cdecouple vdd 0 10p

* device under test
* its ground pin carries the core branches and both output currents, the whole share of the supply
vgnd vss_bias 0 0
xdut vdd vss_bias ibota ibcmp bias

* next stages: reference diodes of the ota and the comparator
vota ota_ref ibota 0
xota ota_ref ota_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwota ota_ref 0 300f $ wire estimate
vcmp cmp_ref ibcmp 0
xcmp cmp_ref cmp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwcmp cmp_ref 0 300f $ wire estimate

* gear avoids the trapezoidal ringing on the load currents that the final-value read would pick up
.options method=gear

.control
save i(vota) i(vcmp) i(vgnd)
tran 20n 60u uic

* settled values at the end of the run
let last = length(time) - 1
let ota_settled = i(vota)[last]
let cmp_settled = i(vcmp)[last]
let bias_settled = i(vgnd)[last]

* distance outside the 5 % band, the larger of the two outputs
let ota_out = abs(i(vota) - ota_settled) - 0.05 * ota_settled
let cmp_out = abs(i(vcmp) - cmp_settled) - 0.05 * cmp_settled
let band_out = (ota_out + cmp_out + abs(ota_out - cmp_out)) / 2

* a bias that never ran settles near zero, so the band is pushed out of reach and the measure fails
if ota_settled < 0.3u or cmp_settled < 0.3u
  let band_out = band_out + 1
end

* measure on a time axis in us, so the figure prints in its own unit
let time_us = time * 1e6
setscale time_us
meas tran t_start_us when band_out=0 cross=last

let ibota_ua = ota_settled * 1e6
let ibcmp_ua = cmp_settled * 1e6
let idd_bias_ua = bias_settled * 1e6
echo "ibota_ua = $&ibota_ua"
echo "ibcmp_ua = $&ibcmp_ua"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
