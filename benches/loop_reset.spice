* the sequencer's reset state held by the board, for the AC runs of the trim search
* d_cosim restarts its simulator at every analysis and can hang there, so it is left out

v_p1_a p1_a 0 0
v_p2_a p2_a 0 0
v_plate_a plate_a 0 0
v_fb_a fb_a 0 0
v_chop_a chop_a 0 0
v_strobe_a strobe_a 0 0
v_rsti_a rsti_a 0 {vdd}
v_valid_a valid_a 0 0
