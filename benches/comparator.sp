comparator bench: strobes of +-0.5 mV over the input common-mode range, then an offset search

.param frame=16.6667u tstrobe=15.625u thigh=1.0417u tedge=3n
.param vsmall=0.5m vlarge=50m vfirst=-50m ibias=1u
.param rsource=5k csource=1p

* supplies and bias sink
vsup vdd 0 {vdd}
vgnd vss 0 0
rbias ib nbias 10k
ibias nbias 0 {ibias}

* strobe through a real driver impedance
vclk clksrc 0 pulse(0 {vdd} {tstrobe} {tedge} {tedge} {thigh-tedge} {frame})
rclk clksrc clk 500

* integrator outputs
* each small input follows a 50 mV preset of the opposite answer, so every
* right decision flips q and has a delay to measure
vinp psrc 0 pwl(
+ 0 {vcm+vfirst/2}
+ {1*frame+5u} {vcm+vfirst/2} {1*frame+5.005u} {vcm+vsmall/2}
+ {2*frame+5u} {vcm+vsmall/2} {2*frame+5.005u} {vcm+vlarge/2}
+ {3*frame+5u} {vcm+vlarge/2} {3*frame+5.005u} {vcm-vsmall/2}
+ {4*frame+5u} {vcm-vsmall/2} {4*frame+5.005u} {vcm-0.1-vlarge/2}
+ {5*frame+5u} {vcm-0.1-vlarge/2} {5*frame+5.005u} {vcm-0.1+vsmall/2}
+ {6*frame+5u} {vcm-0.1+vsmall/2} {6*frame+5.005u} {vcm-0.1+vlarge/2}
+ {7*frame+5u} {vcm-0.1+vlarge/2} {7*frame+5.005u} {vcm-0.1-vsmall/2}
+ {8*frame+5u} {vcm-0.1-vsmall/2} {8*frame+5.005u} {vcm+0.1-vlarge/2}
+ {9*frame+5u} {vcm+0.1-vlarge/2} {9*frame+5.005u} {vcm+0.1+vsmall/2}
+ {10*frame+5u} {vcm+0.1+vsmall/2} {10*frame+5.005u} {vcm+0.1+vlarge/2}
+ {11*frame+5u} {vcm+0.1+vlarge/2} {11*frame+5.005u} {vcm+0.1-vsmall/2})
vinn nsrc 0 pwl(
+ 0 {vcm-vfirst/2}
+ {1*frame+5u} {vcm-vfirst/2} {1*frame+5.005u} {vcm-vsmall/2}
+ {2*frame+5u} {vcm-vsmall/2} {2*frame+5.005u} {vcm-vlarge/2}
+ {3*frame+5u} {vcm-vlarge/2} {3*frame+5.005u} {vcm+vsmall/2}
+ {4*frame+5u} {vcm+vsmall/2} {4*frame+5.005u} {vcm-0.1+vlarge/2}
+ {5*frame+5u} {vcm-0.1+vlarge/2} {5*frame+5.005u} {vcm-0.1-vsmall/2}
+ {6*frame+5u} {vcm-0.1-vsmall/2} {6*frame+5.005u} {vcm-0.1-vlarge/2}
+ {7*frame+5u} {vcm-0.1-vlarge/2} {7*frame+5.005u} {vcm-0.1+vsmall/2}
+ {8*frame+5u} {vcm-0.1+vsmall/2} {8*frame+5.005u} {vcm+0.1+vlarge/2}
+ {9*frame+5u} {vcm+0.1+vlarge/2} {9*frame+5.005u} {vcm+0.1-vsmall/2}
+ {10*frame+5u} {vcm+0.1-vsmall/2} {10*frame+5.005u} {vcm+0.1-vlarge/2}
+ {11*frame+5u} {vcm+0.1-vlarge/2} {11*frame+5.005u} {vcm+0.1+vsmall/2})
rinp psrc inp {rsource}
cinp inp 0 {csource}
rinn nsrc inn {rsource}
cinn inn 0 {csource}

xdut vdd vss ib inp inn clk q qb comparator

* logic load, one gate input and a wire on each output, on its own supply
vlogic vddl 0 {vdd}
xlqn qload q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqp qload q vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlqbn qbload qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqbp qbload qb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq q 0 3f
cqb qb 0 3f

* the default reltol of 1e-3 steps over the regeneration and gives wrong
* decisions even at 20 mV
.options reltol=1e-4

.control
set noaskquit
save v(vdd) v(clk) v(inp) v(inn) v(q) v(qb) i(vsup)
tran 1n 202.5u 0 20n

let frame = 16.6667e-6
let tstrobe = 15.625e-6
let thigh = 1.0417e-6
let vhalf = v(vdd)[0]/2
let errors = 0
let timed = 0
let tworst = 0
let kick = 0

* decisions and kickback of every strobe
let k = 1
while k le 12
  let phase = k - 4*floor(k/4)
  let expect = (phase eq 2) or (phase eq 3)
  let trise = (k - 1)*frame + tstrobe
  let tfall = trise + thigh
  let tbefore = trise - 5e-9
  let tready = trise + 0.5e-6
  let thold = tfall + 2e-6

  meas tran qbefore find v(q) at=$&tbefore > /dev/null
  meas tran qready find v(q) at=$&tready > /dev/null
  meas tran qbready find v(qb) at=$&tready > /dev/null
  meas tran qhold find v(q) at=$&thold > /dev/null
  meas tran qbhold find v(qb) at=$&thold > /dev/null
  let good = ((qready gt vhalf) eq expect) and ((qbready lt vhalf) eq expect)
  let good = good and ((qhold gt vhalf) eq expect) and ((qbhold lt vhalf) eq expect)
  if good eq 0
    let errors = errors + 1
  end

  * delay of the small inputs, measured only where Q flipped
  let flipped = (qbefore gt vhalf) ne (qready gt vhalf)
  if (phase eq 0 or phase eq 2) and flipped
    meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tbefore to=$&tready > /dev/null
    meas tran tq when v(q)=$&vhalf cross=1 from=$&tbefore to=$&tready > /dev/null
    meas tran tqb when v(qb)=$&vhalf cross=1 from=$&tbefore to=$&tready > /dev/null
    let tdecide = tq - tclk
    if tqb gt tq
      let tdecide = tqb - tclk
    end
    if tdecide gt tworst
      let tworst = tdecide
    end
    let timed = timed + 1
  end

  let edge = 0
  while edge lt 2
    let tedge = trise + edge*thigh
    let tbefore = tedge - 5e-9
    let tafter = tedge + 300e-9
    meas tran pbefore find v(inp) at=$&tbefore > /dev/null
    meas tran pmax max v(inp) from=$&tedge to=$&tafter > /dev/null
    meas tran pmin min v(inp) from=$&tedge to=$&tafter > /dev/null
    meas tran nbefore find v(inn) at=$&tbefore > /dev/null
    meas tran nmax max v(inn) from=$&tedge to=$&tafter > /dev/null
    meas tran nmin min v(inn) from=$&tedge to=$&tafter > /dev/null
    let steps = vector(4)
    let steps[0] = pmax - pbefore
    let steps[1] = pbefore - pmin
    let steps[2] = nmax - nbefore
    let steps[3] = nbefore - nmin
    if vecmax(steps) gt kick
      let kick = vecmax(steps)
    end
    let edge = edge + 1
  end
  let k = k + 1
end

let tstart = frame
let tstop = 12*frame
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop > /dev/null

let cmp_errors = errors
let cmp_timed = timed
let t_decide_ns = tworst*1e9
let cmp_idd_ua = -iavg*1e6
let kick_mv = kick*1e3
echo "cmp_errors = $&cmp_errors"
echo "cmp_timed = $&cmp_timed"
echo "t_decide_ns = $&t_decide_ns"
echo "cmp_idd_ua = $&cmp_idd_ua"
echo "kick_mv = $&kick_mv"

* offset search on the first strobe at the nominal common mode
set vhalf = "$&vhalf"
set lowlimit = -50e-3
set highlimit = 50e-3
repeat 14
  let middle = ($lowlimit + $highlimit)/2
  set middle = "$&middle"
  alterparam vfirst = $middle
  reset
  tran 2n 16.3u 0 20n
  meas tran qdecided find v(q) at=16.2e-6 > /dev/null
  if qdecided gt $vhalf
    set highlimit = $middle
  else
    set lowlimit = $middle
  end
end
let cmp_offset_mv = ($lowlimit + $highlimit)/2*1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc

.end
