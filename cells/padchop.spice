* analog top level

.subckt padchop_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends padchop_inv

.subckt padchop VDD VSS VREF VCM SNS EXS EXR T0 T1 T2 T3 T4 T5 T6 P1 P2 PLATE FB CHOP STROBE RSTI COMP D0 D1 D2

* chop in both senses for the two choppers
xi_cha VDD VSS CHOP chop_b padchop_inv
xi_chb VDD VSS chop_b chop_on padchop_inv

xbias VDD VSS ibota ibcmp bias
xintegrator VDD VSS VCM ibota SP SN OP ON chop_on chop_b RSTI integrator
xexcite VDD VSS VREF VCM SNS EXS EXR EXT SP SN P1 P2 PLATE FB RSTI D0 D1 D2 excite
xtrim VDD VSS VREF SNS EXT T0 T1 T2 T3 T4 T5 T6 trim
xcomparator VDD VSS ibcmp OP ON STROBE COMP comp_b comparator

* wire estimate
cw_sp SP VSS 30f
cw_sn SN VSS 30f
cw_op OP VSS 40f
cw_on ON VSS 40f
cw_ibota ibota VSS 100f
cw_ibcmp ibcmp VSS 100f

.ends padchop
