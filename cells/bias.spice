.subckt bias VDD VSS IBOTA IBCMP

* pmos mirror
xm3 vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, moderate inversion at 1/3 ua
xm4 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xm3

* reference side
xm1b mid1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 16 um2 for matching yet quick to settle
xm1c vbn vcn mid1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, short for a light load on vcn

* degenerated side, eight units
xm2b1 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 8 against xm1b
xm2b2 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b3 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b4 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b5 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b6 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b7 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2b8 mid2 vbn source2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm2c1 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xm2c2 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c3 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c4 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c5 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c6 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c7 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm2c8 vbp vcn mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit

* gm resistor, four units
xr1 source2 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ about 55 kohm a unit, 1/3 ua at tt
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xr4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit

* cascode level shift, twelve units
* three times the gm resistor puts vcn about 0.2 v above vbn, which holds every bottom unit in saturation
xrc1 vcn rc1 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit as the gm resistor
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc8 rc7 rc8 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc9 rc8 rc9 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc10 rc9 rc10 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc11 rc10 rc11 VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit
xrc12 rc11 vbn VSS sky130_fd_pr__res_high_po w=0.69 l=115 $ same unit

* ota output, three units
xm5b1 midota vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units give 1 ua at tt
xm5b2 midota vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm5b3 midota vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm5c1 IBOTA vcn midota VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xm5c2 IBOTA vcn midota VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm5c3 IBOTA vcn midota VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit

* cmp output, three units
xm6b1 midcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units give 1 ua at tt
xm6b2 midcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm6b3 midcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xm6c1 IBCMP vcn midcmp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xm6c2 IBCMP vcn midcmp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xm6c3 IBCMP vcn midcmp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit

* start-up
* xm8 conducts only while vbp sits near VDD and vcn near VSS, the zero-current state, so kick falls and xm9
* feeds vcn. Once the loop runs, vbp - vcn is below 0.2 v and xm7 holds kick at VDD with pA flowing.
xm7 kick vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xm4, only has to beat the leakage of xm8
xm8 kick vbp vcn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it stays at pA once the loop runs
xm9 vcn kick VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l = 4 starts ss_cold within a few us

cwbn vbn VSS 20f $ wire estimate
cwcn vcn VSS 20f $ wire estimate
cwbp vbp VSS 5f $ wire estimate

.ends bias
