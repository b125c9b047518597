* whole-converter testbench: supplies, sensor, sequencer and the padchop top level
* expects vdd, vref, vcm, cb, delta_c and t_release from the deck around it

.param tclk = {1/960k}
.param edge = 2n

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
xcp sns_s 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_s exs 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
xcpad_r exr 0 sky130_fd_pr__cap_mim_m3_1 w={side_1p} l={side_1p}
r_bond sns_s sns 1

* board side of the logic: the sequencer or the reset-state sources drive the *_a nodes
* from a file included after this one, so that every device drawing mismatch comes first
* and the search and the transient draw the same sample from the same seed
v_clk clk_a 0 pulse(0 {vdd} 0.5u {edge} {edge} {tclk/2 - edge} {tclk})
v_rst rst_a 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
v_chop_en chop_en_a 0 dc {vdd}
r_comp comp comp_a 100
c_comp comp_a 0 5f
r_p1 p1_a p1 200
r_p2 p2_a p2 200
r_plate plate_a plate 200
r_fb fb_a fb 200
r_chop chop_a chop 200
r_strobe strobe_a strobe 200
r_rsti rsti_a rsti 200
r_valid valid_a valid 200
c_valid valid 0 5f

* trim code pins, set by the search before the transient
v_t0 t0_s 0 dc 0
v_t1 t1_s 0 dc 0
v_t2 t2_s 0 dc 0
v_t3 t3_s 0 dc 0
v_t4 t4_s 0 dc 0
v_t5 t5_s 0 dc 0
v_t6 t6_s 0 dc 0
r_t0 t0_s t0 1k
r_t1 t1_s t1 1k
r_t2 t2_s t2 1k
r_t3 t3_s t3 1k
r_t4 t4_s t4 1k
r_t5 t5_s t5 1k
r_t6 t6_s t6 1k

xdut vdd 0 vref vcm sns exs exr t0 t1 t2 t3 t4 t5 t6 p1 p2 plate fb chop strobe rsti comp padchop
