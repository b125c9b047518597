ota_noise: noise that the sense node samples from the integrator OTA

.include ../cells/integrator.spice
.param state=1 chop=0 vinj=0 iinj=0 vcmac=0
.include ota_load.spice

* noiseless probes of the summing-node common mode and half difference
bcm cm 0 v=(v(sp)+v(sn))/2
bdm dm 0 v=(v(sp)-v(sn))/2

.control
* SNS takes one summing node's voltage at the end of clock 7 and the other's at the end of
* clock 14, and each counts once. The common mode is differenced between the two samples,
* 7 clocks apart, and the chopper moves the differential flicker to 30 kHz, so the spectrum
* is weighted by 2 sin^2(pi f dt), which averages 1 above 30 kHz and falls to 0 at dc. Above
* 1 MHz the points are too sparse to follow the ripple, so its mean of 1 is used there.
let dt = 7 / 960e3
foreach node sns dm cm
  noise v($node) vcmsrc dec 100 1 1g
  setplot previous
  let f = frequency
  let density = onoise_spectrum
  let n = length(f)
  let weight = 2 * sin(pi * f * dt)^2 * (f lt 1e6) + (f ge 1e6)
  let power = density^2 * weight
  let band = density^2 * (f ge 30e3)
  let df = f[1,n-1] - f[0,n-2]
  let weighted = mean((power[1,n-1] + power[0,n-2]) / 2 * df) * (n - 1)
  let banded = mean((band[1,n-1] + band[0,n-2]) / 2 * df) * (n - 1)
  let weighted_uv = sqrt(weighted) * 1e6
  let banded_uv = sqrt(banded) * 1e6
  echo "{$node}_noise_uv = $&weighted_uv"
  echo "{$node}_band_uv = $&banded_uv"

  * spot density at 1 Hz, the density at the chopper frequency, and where the
  * spectrum falls to sqrt(2) times the latter, as the flicker corner
  let spot = density[0] * 1e9
  let k = 0
  while f[k] lt 30e3
    let k = k + 1
  end
  let white = density[k] * 1e9
  let k = 0
  while density[k] * 1e9 gt sqrt(2) * white
    let k = k + 1
  end
  let corner = f[k] / 1e3
  echo "{$node}_spot_1hz_nv = $&spot"
  echo "{$node}_chop_nv = $&white"
  echo "{$node}_corner_khz = $&corner"
  setplot const
end
.endc
.end
