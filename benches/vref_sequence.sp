padchop reference current while the supply steps down with VREF held

.include cells/integrator.spice
.include cells/padchop.spice

* each supply level is held 40 us: 20 us in reset, then 20 us with PLATE and FB high
.param hold=20u edge=100n

* VDD steps from the corner's supply to 1.2, 0.8, 0.4 and 0 V while VREF and VCM stay up
vdd_src vdd_s 0 pwl(0 {vdd} 40u {vdd} 41u 1.2 80u 1.2 81u 0.8 120u 0.8 121u 0.4 160u 0.4 161u 0)
r_vdd vdd_s vdd 2
vref_src vref_s 0 dc {vref}
r_vref vref_s vref 2
vcm_src vcm_s 0 dc {vcm}
r_vcm vcm_s vcm 100

* logic pins follow VDD, as the sequencer's outputs and the code pins do on the chip
v_reset reset_s 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} 0
+ 40u 0 41u 1.2 {40u + hold} 1.2 {40u + hold + edge} 0
+ 80u 0 81u 0.8 {80u + hold} 0.8 {80u + hold + edge} 0
+ 120u 0 121u 0.4 {120u + hold} 0.4 {120u + hold + edge} 0)
v_plate plate_s 0 pwl(0 0 {hold} 0 {hold + edge} {vdd} 40u {vdd}
+ 41u 0 {40u + hold} 0 {40u + hold + edge} 1.2 80u 1.2
+ 81u 0 {80u + hold} 0 {80u + hold + edge} 0.8 120u 0.8
+ 121u 0 {120u + hold} 0 {120u + hold + edge} 0.4 160u 0.4 161u 0)
r_rsti reset_s rsti 200
r_plate plate_s plate 200
r_fb plate_s fb 200

* code 85 on pins held from VDD, so that set and cleared bits see both plate states
r_code vdd code 1k
v_low low 0 0

xdut vdd 0 vref vcm sns exs exr code low code low code low code low low plate fb low low rsti comp code low code padchop

* sensor plates and pads on the bench
c_exs exs sns 5p
c_exr exr sns 4.5p
c_pad_s exs 0 1p
c_pad_r exr 0 1p
c_sns sns 0 1p

.control
save i(vref_src) i(vcm_src) v(vdd)
tran 50n 200u

* settled current at the end of each half of every level
let worst_vref = 0
let worst_vcm = 0
let level = 0
while level lt 5
  let half = 0
  while half lt 2
    let start = level*40e-6 + half*20e-6 + 15e-6
    let stop = start + 4.5e-6
    meas tran vref_avg avg i(vref_src) from=$&start to=$&stop > /dev/null
    meas tran vcm_avg avg i(vcm_src) from=$&start to=$&stop > /dev/null
    meas tran supply avg v(vdd) from=$&start to=$&stop > /dev/null
    let vref_ua = abs(vref_avg)*1e6
    let vcm_ua = abs(vcm_avg)*1e6
    echo "at VDD $&supply V, state $&half: VREF $&vref_ua uA, VCM $&vcm_ua uA"
    if vref_ua gt worst_vref
      let worst_vref = vref_ua
    end
    if vcm_ua gt worst_vcm
      let worst_vcm = vcm_ua
    end
    let half = half + 1
  end
  let level = level + 1
end

echo "vref_leak_ua = $&worst_vref"
echo "vcm_leak_ua = $&worst_vcm"
.endc
.end
