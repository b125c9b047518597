* whole-converter testbench: supplies, sensor, sequencer and the padchop top level
* expects vdd, vref, vcm, cb, delta_c, t_release and t_rearm from the deck around it

.param tclk = {1/960k}
.param edge = 2n

.include board.spice

* board side of the logic: the sequencer or the reset-state sources drive the *_a nodes
* from a file included after this one, so that every device drawing mismatch comes first
* and the search and the transient draw the same sample from the same seed
v_clk clk_a 0 pulse(0 {vdd} 0.5u {edge} {edge} {tclk/2 - edge} {tclk})
* t_rearm, when the run asks for it, pulls rst_n low again for one clock
v_rst rst_a 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd} {t_rearm} {vdd} {t_rearm + edge} 0
+ {t_rearm + tclk} 0 {t_rearm + tclk + edge} {vdd})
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
r_d0 d0_a d0 200
r_d1 d1_a d1 200
r_d2 d2_a d2 200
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

xdut vdd 0 vref vcm sns exs exr t0 t1 t2 t3 t4 t5 t6 p1 p2 plate fb chop strobe rsti comp d0 d1 d2 padchop
