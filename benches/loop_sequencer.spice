* the sequencer in d_cosim, for the transient; expects the model seq from the deck

a_in [clk_a rst_a comp_a chop_en_a t6 t5 t4 t3 t2 t1 t0] [clk_d rst_d comp_d chop_en_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

a_seq [clk_d rst_d comp_d chop_en_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [p1_d p2_d plate_d fb_d chop_d strobe_d rsti_d valid_d d2_d d1_d d0_d overload_d
+  c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] seq

a_out [p1_d p2_d plate_d fb_d chop_d strobe_d rsti_d valid_d d2_d d1_d d0_d overload_d]
+ [p1_a p2_a plate_a fb_a chop_a strobe_a rsti_a valid_a d2_a d1_a d0_a overload] to_analog
a_count [c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
