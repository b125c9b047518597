* sense-node excitation and transfer switches

.subckt excite_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends excite_inv

.subckt excite_nand2 VDD VSS A B Y
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends excite_nand2

.subckt excite_nor VDD VSS A B Y
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends excite_nor

* level shifter onto VREF, so that the drivers see full-swing gates and none conducts through
* while VDD is below VREF; the latch holds its state once VDD is gone
.subckt excite_shift VREF VSS IN INB Q QB
xna QB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb Q INB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa QB Q VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the nfets still flip it with VDD at 0.8 V at ss_cold
xpb Q QB VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends excite_shift

* plate driver on the reference rail
.subckt excite_driver VREF VSS A Y
xp Y A VREF VREF sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 pF off-chip plate in a few ns
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends excite_driver

* mid-rail switches are lvt, because a plain pfet does not conduct at 0.75 V from 1.62 V at ss_cold
.subckt excite_tg VDD VSS A B ON OFF
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends excite_tg

.subckt excite VDD VSS VREF VCM SNS EXS EXR EXT SP SN P1 P2 PLATE FB RSTI D0 D1 D2

* input buffers
xi_p1a VDD VSS P1 p1_b excite_inv
xi_p1b VDD VSS p1_b p1_req excite_inv
xi_p2a VDD VSS P2 p2_b excite_inv
xi_p2b VDD VSS p2_b p2_req excite_inv
xi_pla VDD VSS PLATE plate_b excite_inv
xi_plb VDD VSS plate_b plate_on excite_inv
xi_fba VDD VSS FB fb_b excite_inv
xi_fbb VDD VSS fb_b fb_on excite_inv
xi_rsa VDD VSS RSTI rsti_b excite_inv
xi_rsb VDD VSS rsti_b rsti_on excite_inv
xi_d0a VDD VSS D0 d0_b excite_inv
xi_d0b VDD VSS d0_b d0_on excite_inv
xi_d1a VDD VSS D1 d1_b excite_inv
xi_d1b VDD VSS d1_b d1_on excite_inv
xi_d2a VDD VSS D2 d2_b excite_inv
xi_d2b VDD VSS d2_b d2_on excite_inv

* SNS is tied to VCM whenever no transfer is requested, so each sample it takes when a
* transfer opens is dumped instead of carried to the other summing node. Break-before-make:
* the tie closes only after both transfer nfet gates are low, and a transfer closes only
* after the tie nfet gate is low. Every switch opens on its request alone, so the pair
* cannot lock.
xi_gap VDD VSS p1_req p2_req gap excite_nor
xi_wantb VDD VSS gap rsti_on tie_want_b excite_nor
xi_want VDD VSS tie_want_b tie_want excite_inv
xi_apart VDD VSS p1_on p2_on apart excite_nor
xi_tieb VDD VSS tie_want apart tie_b excite_nand2
xi_tie VDD VSS tie_b tie_on excite_inv
xi_clear VDD VSS tie_on tie_clear excite_inv
xi_p1onb VDD VSS p1_req tie_clear p1_off excite_nand2
xi_p1on VDD VSS p1_off p1_on excite_inv
xi_p2onb VDD VSS p2_req tie_clear p2_off excite_nand2
xi_p2on VDD VSS p2_off p2_on excite_inv

* plate drivers
xi_refsel VDD VSS plate_on fb_on ref_sel excite_nand2
xi_refselb VDD VSS ref_sel ref_sel_b excite_inv
xl_plate VREF VSS plate_on plate_b plate_hi plate_hi_b excite_shift
xl_ref VREF VSS ref_sel ref_sel_b ref_hi ref_hi_b excite_shift
xd_exs VREF VSS plate_hi_b EXS excite_driver
xd_exr VREF VSS plate_hi EXR excite_driver
xd_ext VREF VSS plate_hi EXT excite_driver
xd_co VREF VSS plate_hi_b co_plate excite_driver
xd_ref VREF VSS ref_hi_b ref_plate excite_driver

* dither drivers, stepped by the sequencer only in clock 3 while SNS sits on SP
xl_d0 VREF VSS d0_on d0_b d0_hi d0_hi_b excite_shift
xl_d1 VREF VSS d1_on d1_b d1_hi d1_hi_b excite_shift
xl_d2 VREF VSS d2_on d2_b d2_hi d2_hi_b excite_shift
xd_d0 VREF VSS d0_hi_b dither0 excite_driver
xd_d1 VREF VSS d1_hi_b dither1 excite_driver
xd_d2 VREF VSS d2_hi_b dither2 excite_driver

* offset and reference capacitors, four equal 12.1 um plates (300 fF typical)
* a plate tracks CREF at every corner while the sensor on the bench does not
xc_ref SNS ref_plate sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc_hr1 SNS ref_plate sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc_hr2 SNS ref_plate sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc_o SNS co_plate sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* dither plates, 1, 2 and 4 units of 5.2 um (57 fF typical): a plate that moves on SP alone
* carries half the differential charge, so the levels span 200 fF at the input
xc_d0 SNS dither0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d1a SNS dither1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d1b SNS dither1 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d2a SNS dither2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d2b SNS dither2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d2c SNS dither2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc_d2d SNS dither2 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* transfer switches
xs_sp VDD VSS SNS SP p2_on p2_off excite_tg $ 13 pF sense node settles in tens of ns
xs_sn VDD VSS SNS SN p1_on p1_off excite_tg

* sense-node tie, also held through the integrator reset, so no leaked charge survives into the first frame
xs_tie VDD VSS SNS VCM tie_on tie_b excite_tg

* wire estimate
cw_sns SNS VSS 40f
cw_exs EXS VSS 20f
cw_exr EXR VSS 20f
cw_ext EXT VSS 30f

.ends excite
