padchop share of the plate charge integrated in one half frame

.include cells/integrator.spice

* sensor with CB equal to CR, so the plate charge is VREF (CO + dC) with the smallest dC
.param cb=4.5p delta_c=1f
.include benches/board.spice
.param edge = 2n

* ideal share is 2 (CINT + CK) / (2 CINT + 2 CK + C_SNS), because the summing nodes float in
* common mode and are held only by the anchors CK
* on-chip sizes as drawn: CINT is 16 plates of 27.8 um (integrator), CO one plate of 12.1 um (excite)
.param cint = {16*mim_ca*(27.8 + mim_dw)*(27.8 + mim_dw)}
.param co = {mim_ca*(12.1 + mim_dw)*(12.1 + mim_dw)}

* CINT and the plate charge per volt carried into the control section as node voltages, in pF
v_cint cint_pf 0 {cint*1e12}
v_charge charge_pf 0 {(co + delta_c)*1e12}

* one half frame as the sequencer gives it: reset, P2 in clocks 2 to 7 (opening at 38.25 us), plate step at clock 3
.param tclk = {1/960k}
.param t_open = 38.25u
v_rsti rsti_s 0 pwl(0 {vdd} 30u {vdd} {30u + edge} 0)
v_p2 p2_s 0 pwl(0 0 32u 0 {32u + edge} {vdd} {t_open} {vdd} {t_open + edge} 0)
v_plate plate_s 0 pwl(0 0 {32u + tclk} 0 {32u + tclk + edge} {vdd})
r_rsti rsti_s rsti 200
r_p2 p2_s p2 200
r_plate plate_s plate 200
v_low low 0 0

xbias vdd 0 ibota ibcmp bias
xintegrator vdd 0 vcm ibota sp sn op on low vdd rsti integrator
xexcite vdd 0 vref vcm sns exs exr ext sp sn low p2 plate low rsti low low low excite
xtrim vdd 0 vref sns ext low low low low low low low trim
r_ibcmp vdd ibcmp 100k

.control
set filetype=ascii
tran 20n 44u
let vd = v(op) - v(on)
meas tran vd_before find vd at=31.5u > /dev/null
meas tran vd_open find vd at=38.24u > /dev/null
meas tran vd_after find vd at=43u > /dev/null
meas tran vref_pin find v(vref) at=43u > /dev/null
meas tran cint_value find v(cint_pf) at=43u > /dev/null
meas tran charge_value find v(charge_pf) at=43u > /dev/null
let share = (vd_after - vd_before)*cint_value/(vref_pin*charge_value)
echo "transfer_share = $&share"
let step_mv = (vd_after - vd_before)*1e3
echo "transfer_step_mv = $&step_mv"

* share of the step still to come when SNS lets go, linear in the plate charge, so it scales
* the sensor and the reference charge alike
let settle_pct = 100*(vd_after - vd_open)/(vd_after - vd_before)
echo "transfer_settle_pct = $&settle_pct"
.endc
.end
