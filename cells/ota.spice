.subckt ota_inv VDD VSS A Y
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four switch gates
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges
.ends ota_inv

* fixed sizes, because netgen reads a parameterised subcircuit at its defaults
.subckt ota_switch_in VDD VSS A B ON OFF
xmn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to keep injection down, lvt to conduct at 0.75 V from 1.62 V
xmp A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest lvt pfet
.ends ota_switch_in

.subckt ota VDD VSS VCM IB SP SN OP ON CH CHB RSTI

* chop and reset control
xinvch VDD VSS CH straight ota_inv
xinvchb VDD VSS CHB crossed ota_inv
xinvrst VDD VSS RSTI resetb ota_inv
xinvrstb VDD VSS resetb reset ota_inv

* input chopper
xin1 VDD VSS SP inp straight crossed ota_switch_in
xin2 VDD VSS SN inn straight crossed ota_switch_in
xin3 VDD VSS SP inn crossed straight ota_switch_in
xin4 VDD VSS SN inp crossed straight ota_switch_in

* bias reference and mirrors
xmref IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 1 uA from the bias block

* The mirror gates sit behind a 2 Mohm, 4 pF filter (about 20 kHz), so the noise of the bias
* block and of the reference diode stays out of the tail, the loads and the CMFB tail. The
* filter would take about 60 us to settle after power-up, so it is shorted while RSTI is asserted.
xrf0 IB ibf0 VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 8 x 250 kohm
xrf1 ibf0 ibf1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf2 ibf1 ibf2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf3 ibf2 ibf3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf4 ibf3 ibf4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf5 ibf4 ibf5 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf6 ibf5 ibf6 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrf7 ibf6 ibf VSS sky130_fd_pr__res_high_po w=0.35 l=250
xcf0 ibf VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 2 x 1 pF, about as much again in the mirror gates
xcf1 ibf VDD sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xmfast IB reset ibf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet, because IB sits 1.1 V below VDD; minimum, little charge left on ibf at release

xmtail tail ibf VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units, 8 uA
xmloadp OP ibf VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten units, 10 uA
xmloadn ON ibf VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten units, 10 uA
xmcmtail cmtail ibf VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units, 8 uA, for the gm of the CMFB pair

* Without these two devices, both outputs at VDD is a second stable state. The inputs follow
* the outputs through the reset switches, the pair and the loads turn off, and nothing lifts
* the first stage. They stay off while the tail source is saturated and carry the tail current
* into the first stage once the input common mode leaves the range of the pair.
xmclampp stage1p ibf tail VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xmclampn stage1n ibf tail VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* input pair
xm1p0 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 200/2 a side for offset and headroom at 0.75 V
xm1p1 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p2 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p3 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p4 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p5 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p6 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1p7 stage1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n0 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n1 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n2 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n3 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n4 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n5 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n6 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1n7 stage1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* first stage loads
xm3p0 stage1p cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and weak, low gm and flicker next to the pair
xm3p1 stage1p cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n0 stage1n cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n1 stage1n cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second chopper, at the first stage's output, so the second stage and the Miller
* capacitors never change side at a swap. Its switches carry no dc current and sit at the gate
* voltage of xm5 (0.54 V at ff_hot to 0.62 V at ss_cold), where a pfet would barely conduct.
xmid1 stage1p straight drive1p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive at 1.62 V, and small, since its resistance meets only the drain capacitance of the pair
xmid2 stage1n straight drive1n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid3 stage1n crossed drive1p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid4 stage1p crossed drive1n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xm5p OP drive1p VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=3 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ l=3 for output resistance
xm5n ON drive1n VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=3 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* miller compensation
xrzp drive1p zerop VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10.4 kohm, twice 1/gm of xm5, so the zero meets the output pole with the anchors in reset
xccp0 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 21 x 1.5 pF, the closed-loop noise bandwidth goes as 1/CC
xccp1 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp2 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp3 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp4 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp5 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp6 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp7 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp8 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp9 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp10 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp11 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp12 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp13 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp14 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp15 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp16 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp17 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp18 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp19 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccp20 zerop OP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xrzn drive1n zeron VSS sky130_fd_pr__res_high_po w=0.69 l=20
xccn0 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn1 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn2 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn3 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn4 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn5 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn6 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn7 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn8 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn9 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn10 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn11 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn12 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn13 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn14 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn15 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn16 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn17 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn18 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn19 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xccn20 zeron ON sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* common-mode sense
xrsp0 OP sensep1 VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 16 x 250 kohm, light load on the second stage
xrsp1 sensep1 sensep2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp2 sensep2 sensep3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp3 sensep3 sensep4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp4 sensep4 sensep5 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp5 sensep5 sensep6 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp6 sensep6 sensep7 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp7 sensep7 sensep8 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp8 sensep8 sensep9 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp9 sensep9 sensep10 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp10 sensep10 sensep11 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp11 sensep11 sensep12 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp12 sensep12 sensep13 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp13 sensep13 sensep14 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp14 sensep14 sensep15 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp15 sensep15 cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn0 ON sensen1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn1 sensen1 sensen2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn2 sensen2 sensen3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn3 sensen3 sensen4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn4 sensen4 sensen5 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn5 sensen5 sensen6 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn6 sensen6 sensen7 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn7 sensen7 sensen8 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn8 sensen8 sensen9 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn9 sensen9 sensen10 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn10 sensen10 sensen11 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn11 sensen11 sensen12 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn12 sensen12 sensen13 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn13 sensen13 sensen14 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn14 sensen14 sensen15 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn15 sensen15 cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=250

* Each sense resistor is bypassed by 8 pF, which puts its kT/C on the output common mode below
* 20 uV with a 5 kHz corner. Below 2 pF the bypass left a slow pole-zero pair in the common-mode
* loop, which the unequal summing-node loads turned into a differential settling tail.
xcsp0 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp1 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp3 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp4 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp5 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp6 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp7 cmsense OP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn0 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn3 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn4 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn5 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn6 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn7 cmsense ON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* common-mode amplifier
xm70 cmfb cmsense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt for headroom at 0.75 V
xm71 cmfb cmsense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm80 cmref VCM cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm81 cmref VCM cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm9 cmfb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two load units, copied once into each side
xm10 cmref cmref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances xm9

.ends ota
