* betal core: gyrator pair, tank capacitor, Q cell, calibration cell and DAC

.subckt betal_core tankp tankn code4 code3 code2 code1 code0 q2 q1 q0 cal_en
+ vbn vbcasp vbcg vbp vdd vss

* active inductors
xgyrp tankp vbcg vbp vbcasp vdd vss m1g cal_en gyrator
xgyrn tankn vbcg vbp vbcasp vdd vss m1g cal_en gyrator

* tank capacitor, two anti-parallel halves so each node carries one bottom plate. The drawn
* core adds about 140 fF of wiring to each tank node, so the halves are 2 x 2 um.
xctankp tankp tankn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xctankn tankn tankp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* negative conductance
xqcell tankp tankn q2 q1 q0 vbp vdd vss qcell
xcalcell tankp tankn cal_en vbp vbn vbcg vdd vss calcell

* centre frequency
xdac code4 code3 code2 code1 code0 vbn vbcasp vbp vdd vss dac

* bias line bypass beside the Q cell, left and right: vbp and vbcasp to vdd, vbcg to vss
* 1 um gates keep the channel's RC corner near 5 GHz.
xcbpp0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xcbpp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xcbpn0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xcbpn1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccap0 vdd vbcasp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccap1 vdd vbcasp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccan0 vdd vbcasp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccan1 vdd vbcasp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccgp vss vbcg vss vss sky130_fd_pr__nfet_01v8 L=1 W=65 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xccgn vss vbcg vss vss sky130_fd_pr__nfet_01v8 L=1 W=65 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

.ends
