* board around padchop: supplies and the sensor, shared by the converter benches
* expects vdd, vref, vcm, cb and delta_c from the deck around it

* supplies ramp from zero through board impedance
vdd_src vdd_s 0 dc {vdd} pwl(0 0 5u {vdd})
r_vdd vdd_s vdd 2
c_vdd vdd 0 10n
vref_src vref_s 0 dc {vref} pwl(0 0 5u {vref})
r_vref vref_s vref 2
c_vref vref 0 100n
vcm_src vcm_s 0 dc {vcm} pwl(0 0 5u {vcm})
r_vcm vcm_s vcm_board 100
c_vcm vcm_board 0 10n
v_vcm_meter vcm_board vcm 0

* sensor on the bench, sized from the kit's MIM parameters at this corner so that
* it holds its stated value while the on-chip capacitors move with the corner
.param mim_ca = {sw_cap_mim_ca}
.param mim_dw = {sw_cap_mim_dw*1e6}
.param side_1p = {sqrt(1p/mim_ca) - mim_dw}
.param side_cb = {sqrt(cb/5/mim_ca) - mim_dw}
.param side_half = {sqrt(0.5p/mim_ca) - mim_dw}
.param side_dc = {sqrt(max(delta_c, 1f)/mim_ca) - mim_dw}

* baseline CB, EXS to SNS, in five equal parts
v_meter_cb exs cb_plate dc 0 ac 0
xcb1 sns_s cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_cb} l={side_cb}
xcb2 sns_s cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_cb} l={side_cb}
xcb3 sns_s cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_cb} l={side_cb}
xcb4 sns_s cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_cb} l={side_cb}
xcb5 sns_s cb_plate sky130_fd_pr__cap_mim_m3_1 w={side_cb} l={side_cb}

* pressure signal dC on the same plate
v_meter_dc exs dc_plate dc 0 ac 0
xcdc sns_s dc_plate sky130_fd_pr__cap_mim_m3_1 w={side_dc} l={side_dc}

* reference CR = 4.5 pF, EXR to SNS
v_meter_cr exr cr_plate dc 0 ac 0
xcr1 sns_s cr_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr2 sns_s cr_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr3 sns_s cr_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr4 sns_s cr_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcr5 sns_s cr_plate sky130_fd_pr__cap_mim_m3_1 w={side_half} l={side_half}

* electrode, bond and pad parasitics
v_meter_cp 0 cp_plate dc 0 ac 0
xcp sns_s cp_plate sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_s exs 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_r exr 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
r_bond sns_s sns 1
