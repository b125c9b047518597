padchop share of the plate charge integrated in one half frame

.include cells/integrator.spice

* ideal share is 2 CINT / (2 CINT + C_SNS), because the summing nodes float in common mode
* on-chip sizes as drawn: CINT is 16 plates of 27.8 um (integrator), CO one plate of 12.1 um (excite)
.param mim_ca = {sw_cap_mim_ca}
.param mim_dw = {sw_cap_mim_dw*1e6}
.param cint = {16*mim_ca*(27.8 + mim_dw)*(27.8 + mim_dw)}
.param co = {mim_ca*(12.1 + mim_dw)*(12.1 + mim_dw)}
.param side_1p = {sqrt(1p/mim_ca) - mim_dw}
.param side_half = {sqrt(0.5p/mim_ca) - mim_dw}
.param edge = 2n

* the two capacitances carried into the control section as node voltages, in pF
v_cint cint_pf 0 {cint*1e12}
v_co co_pf 0 {co*1e12}

* supplies
vdd_src vdd_s 0 pwl(0 0 5u {vdd})
r_vdd vdd_s vdd 2
c_vdd vdd 0 10n
vref_src vref_s 0 pwl(0 0 5u {vref})
r_vref vref_s vref 2
c_vref vref 0 100n
vcm_src vcm_s 0 pwl(0 0 5u {vcm})
r_vcm vcm_s vcm 100
c_vcm vcm 0 10n

* sensor with CB equal to CR and no signal, so the plate charge is VREF CO alone
xcb1 sns cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcb2 sns cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcb3 sns cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcb4 sns cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcb5 sns cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_half} l={side_half}
xcr1 sns exr sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr2 sns exr sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr3 sns exr sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr4 sns exr sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr5 sns exr sky130_fd_pr__cap_mim_m3_1 w={side_half} l={side_half}
xcp sns 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_s exs 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_r exr 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
r_cb exs cb_plate 1

* one half frame by hand: reset, P2, plate step, P2 open
v_rsti rsti_s 0 pwl(0 {vdd} 30u {vdd} {30u + edge} 0)
v_p2 p2_s 0 pwl(0 0 32u 0 {32u + edge} {vdd} 37u {vdd} {37u + edge} 0)
v_plate plate_s 0 pwl(0 0 33u 0 {33u + edge} {vdd})
r_rsti rsti_s rsti 200
r_p2 p2_s p2 200
r_plate plate_s plate 200
v_low low 0 0

xbias vdd 0 ibota ibcmp bias
xintegrator vdd 0 vcm ibota sp sn op on low vdd rsti integrator
xexcite vdd 0 vref vcm sns exs exr ext sp sn low p2 plate low rsti excite
xtrim vdd 0 sns ext low low low low low low low trim
r_ibcmp vdd ibcmp 100k

.control
set filetype=ascii
tran 20n 40u
let vd = v(op) - v(on)
meas tran vd_before find vd at=31.5u > /dev/null
meas tran vd_after find vd at=39u > /dev/null
meas tran vref_pin find v(vref) at=39u > /dev/null
meas tran cint_value find v(cint_pf) at=39u > /dev/null
meas tran co_value find v(co_pf) at=39u > /dev/null
let share = (vd_after - vd_before)*cint_value/(vref_pin*co_value)
echo "transfer_share = $&share"
let step_mv = (vd_after - vd_before)*1e3
echo "transfer_step_mv = $&step_mv"
.endc
.end
