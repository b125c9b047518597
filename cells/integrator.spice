.subckt integrator_inv VDD VSS A Y
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges
.ends integrator_inv

.subckt integrator_feedback VDD VSS VCM SP SN OP ON RSTI

* reset control
xinvrst VDD VSS RSTI resetb integrator_inv
xinvrstb VDD VSS resetb reset integrator_inv

* integrating capacitors
xcint1_0 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 16 x 1.56 pF, 25 pF
xcint1_1 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_2 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_3 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_4 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_5 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_6 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_7 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_8 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_9 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_10 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_11 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_12 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_13 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_14 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint1_15 SP ON sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_0 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_1 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_2 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_3 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_4 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_5 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_6 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_7 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_8 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_9 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_10 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_11 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_12 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_13 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_14 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcint2_15 SN OP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* Each summing node is anchored to VCM by 34 pF. The common mode of the summing nodes
* otherwise floats and follows the OTA's output common mode through CINT, and SNS samples it.
xcanchp_0 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_1 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_2 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_3 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_4 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_5 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_6 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_7 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_8 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_9 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_10 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_11 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_12 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_13 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_14 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_15 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_16 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_17 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_18 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_19 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_20 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchp_21 SP VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_0 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_1 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_2 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_3 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_4 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_5 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_6 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_7 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_8 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_9 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_10 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_11 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_12 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_13 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_14 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_15 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_16 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_17 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_18 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_19 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_20 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcanchn_21 SN VCM sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* reset switches
xmrst1n SP reset ON VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt to close at 0.75 V from 1.62 V
xmrst1p SP resetb ON VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest lvt pfet
xmrst2n SN reset OP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrst2p SN resetb OP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends integrator_feedback

.subckt integrator VDD VSS VCM IB SP SN OP ON CH CHB RSTI
xota VDD VSS VCM IB SP SN OP ON CH CHB RSTI ota
xfeedback VDD VSS VCM SP SN OP ON RSTI integrator_feedback
.ends integrator
