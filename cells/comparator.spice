.subckt comparator_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic size
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for even edges
.ends

.subckt comparator_drv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and four resets
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
.ends

.subckt comparator_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, doubled
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, doubled
.ends

.subckt comparator VDD VSS IB INP INN CLK Q QB

* bias mirror
xmb0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias input diode
xmb1 nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode, 1 ua
xmb2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, low vdsat

* preamplifier tail, three copies of the nfet diode
xmt1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua
xmt2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua
xmt3 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua

* preamplifier
xmp1 pn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for headroom at 0.65 v, area for offset
xmp2 pp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for headroom at 0.65 v, area for offset
xrl1 VDD pn VSS sky130_fd_pr__res_high_po w=0.35 l=265 $ about 250 kohm, gain 7 to 10 at 1.5 ua
xrl2 VDD pp VSS sky130_fd_pr__res_high_po w=0.35 l=265 $ about 250 kohm, gain 7 to 10 at 1.5 ua
cwpn pn VSS 2f $ wire estimate
cwpp pp VSS 2f $ wire estimate

* the latch pulls its input gates down by about 0.2 v when it fires, and the
* pair's drain overlap passes that step back to inp and inn. these capacitors
* hold pn and pp still at the cost of a 25 ns preamplifier time constant.
xcpn pn VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff
xcpp pp VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff

* strobe buffers
xclk1 CLK clkb VDD VSS comparator_inv
xclk2 clkb clki VDD VSS comparator_drv

* strongarm latch
xms0 st clki VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xms1 xa pp st VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, offset over preamp gain
xms2 xb pn st VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, offset over preamp gain
xms3 oa ob xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xms4 ob oa xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xms5 oa ob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xms6 ob oa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xms7 oa clki VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, small
xms8 ob clki VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, small
xms9 xa clki VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, small
xms10 xb clki VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, small
cwoa oa VSS 1f $ wire estimate
cwob ob VSS 1f $ wire estimate

* buffer oa and ob before the set-reset latch. its nand inputs load them by a
* capacitance that depends on the stored state, which made a 0.5 mV input
* repeat the previous decision.
xba1 oa sa VDD VSS comparator_inv
xba2 sa san VDD VSS comparator_inv
xbb1 ob sb VDD VSS comparator_inv
xbb2 sb sbn VDD VSS comparator_inv

* set-reset output latch
xsr1 san QB Q VDD VSS comparator_nand2
xsr2 sbn Q QB VDD VSS comparator_nand2

.ends
