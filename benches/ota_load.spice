* integrator OTA in its loop: feedback network, sense-node stand-in and comparator load
* expects vdd, vcm, state, chop, vinj, iinj and vcmac from the deck around it
* state 1 has SNS on SP, state 2 has SNS open, state 3 has the reset switches closed

* supplies and references
vsupply vdd 0 {vdd}
vddota vdd vdd_ota 0
vcmsrc vcm_src 0 dc {vcm} ac {vcmac}
rvcm vcm_src vcm 100
cvcm vcm 0 10n
vplate plate 0 0

* bias block with its comparator output on a reference diode
xbias vdd 0 ib_bias ibcmp bias
vibota ib ib_bias 0
cwib ib 0 100f $ wire estimate
xcmpref ibcmp ibcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic levels through a source impedance
vch ch_src 0 {chop*vdd}
rch ch_src ch 1k
vchb chb_src 0 {(1-chop)*vdd}
rchb chb_src chb 1k
vrst rst_src 0 {state==3 ? vdd : 0}
rrst rst_src rsti 1k
vp2 p2_src 0 {state==1 ? vdd : 0}
rp2 p2_src p2 1k
vp2b p2b_src 0 {state==1 ? 0 : vdd}
rp2b p2b_src p2b 1k

* ota and its feedback network
xota vdd_ota 0 vcm ib ota_sp ota_sn op on ch chb rsti ota
xfeedback vdd 0 vcm sp sn op on rsti integrator_feedback

* loop probes at the ota inputs
vprobep ota_sp sp dc 0 ac {vinj}
vproben ota_sn sn dc 0 ac {vinj} 180
iprobep 0 sp dc 0 ac {iinj}
iproben 0 sn dc 0 ac {iinj} 180

* The summing nodes see only capacitors and gates, so a resistor across each CINT sets
* their dc level. Its pole lies near 60 Hz, four decades below the unity-gain frequency.
rdcp sp on 100meg
rdcn sn op 100meg

* sense node stand-in behind a transfer switch
xmsnsn sp p2 sns 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnsp sp p2b sns vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsns0 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns1 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns2 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns3 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns4 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns5 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns6 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcsns7 sns plate sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
rsns sns vcm 100meg

* comparator input and wiring
ccmpp op 0 30f
ccmpn on 0 30f
cwop op 0 50f $ wire estimate
cwon on 0 50f $ wire estimate
