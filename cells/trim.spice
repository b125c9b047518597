* binary baseline trim on the sense node

* unit of 2.065 um: 9.8 fF typical, 8.0 fF at cap low (127 units still span 1.0 pF) and
* 11.9 fF at cap high (half a unit stays under 2% of the 0.3 pF span)
.subckt trim_unit1 TOP BOT
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065
.ends trim_unit1

.subckt trim_unit2 TOP BOT
x0 TOP BOT trim_unit1
x1 TOP BOT trim_unit1
.ends trim_unit2

.subckt trim_unit4 TOP BOT
x0 TOP BOT trim_unit2
x1 TOP BOT trim_unit2
.ends trim_unit4

.subckt trim_unit8 TOP BOT
x0 TOP BOT trim_unit4
x1 TOP BOT trim_unit4
.ends trim_unit8

.subckt trim_unit16 TOP BOT
x0 TOP BOT trim_unit8
x1 TOP BOT trim_unit8
.ends trim_unit16

.subckt trim_unit32 TOP BOT
x0 TOP BOT trim_unit16
x1 TOP BOT trim_unit16
.ends trim_unit32

.subckt trim_unit64 TOP BOT
x0 TOP BOT trim_unit32
x1 TOP BOT trim_unit32
.ends trim_unit64

* one bit: a set bit passes EXT to its plates, a cleared bit grounds them
* the pass pfet sits in the VREF domain, with its well on VREF and its gate from a latching level
* shifter: a well on VDD, or a gate at VDD, lets VREF feed VDD or VSS whenever VDD falls below VREF
.subckt trim_bit VDD VSS VREF EXT T PLATE
xp_in t_b T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_in t_b T VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_on t_on t_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_on t_on t_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* level shifter to VREF, holding its state while VDD is down
xn_shift_on t_ref_b t_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_shift_off t_ref t_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_shift_on t_ref_b t_ref VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_shift_off t_ref t_ref_b VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate and hold
xn_pass EXT t_on PLATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 pF msb group in about 2 ns
xp_pass EXT t_ref_b PLATE VREF sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_hold PLATE t_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_bit

.subckt trim VDD VSS VREF SNS EXT T0 T1 T2 T3 T4 T5 T6

xb0 VDD VSS VREF EXT T0 plate0 trim_bit
xb1 VDD VSS VREF EXT T1 plate1 trim_bit
xb2 VDD VSS VREF EXT T2 plate2 trim_bit
xb3 VDD VSS VREF EXT T3 plate3 trim_bit
xb4 VDD VSS VREF EXT T4 plate4 trim_bit
xb5 VDD VSS VREF EXT T5 plate5 trim_bit
xb6 VDD VSS VREF EXT T6 plate6 trim_bit

xu0 SNS plate0 trim_unit1
xu1 SNS plate1 trim_unit2
xu2 SNS plate2 trim_unit4
xu3 SNS plate3 trim_unit8
xu4 SNS plate4 trim_unit16
xu5 SNS plate5 trim_unit32
xu6 SNS plate6 trim_unit64

* wire estimate
cw_sns SNS VSS 30f
cw_ext EXT VSS 40f

.ends trim
