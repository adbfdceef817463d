* betal core: gyrator pair, tank capacitor, Q cell, calibration cell and DAC

.subckt betal_core tankp tankn code4 code3 code2 code1 code0 q2 q1 q0 cal_en
+ vbn vbcasp vbcg vbp vdd vss

* active inductors
xgyrp tankp vbcg vbp vbcasp vdd vss gyrator
xgyrn tankn vbcg vbp vbcasp vdd vss gyrator

* tank capacitor, two anti-parallel halves so each node carries one bottom plate. The drawn
* core adds about 140 fF of wiring to each tank node, so the halves are 2 x 2 um.
xctankp tankp tankn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xctankn tankn tankp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* negative conductance
xqcell tankp tankn q2 q1 q0 vbp vdd vss qcell
xcalcell tankp tankn cal_en vbp vbn vbcg vdd vss calcell

* centre frequency
xdac code4 code3 code2 code1 code0 vbn vbcasp vbp vdd vss dac

.ends
