v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=code4}
C {ipin.sym} -180 -300 0 0 {name=p2 lab=code3}
C {ipin.sym} -60 -300 0 0 {name=p3 lab=code2}
C {ipin.sym} 60 -300 0 0 {name=p4 lab=code1}
C {ipin.sym} 180 -300 0 0 {name=p5 lab=code0}
C {ipin.sym} 300 -300 0 0 {name=p6 lab=vbn}
C {ipin.sym} 420 -300 0 0 {name=p7 lab=vbcasp}
C {opin.sym} 540 -300 0 0 {name=p8 lab=vbp}
C {iopin.sym} 660 -300 0 0 {name=p9 lab=vdd}
C {iopin.sym} 780 -300 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[17:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {always-on base of 18 LSB} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2[0:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=unit0}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {1 LSB, 1u/2u units} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=unit0}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=code0}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {switch, drops under 10 mV} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3[1:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=unit1}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {2 LSB, 1u/2u units} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=unit1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=code1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {switch, drops under 10 mV} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4[3:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=unit2}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {4 LSB, 1u/2u units} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=unit2}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=code2}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vss}
T {switch, drops under 10 mV} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5[7:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=unit3}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
T {8 LSB, 1u/2u units} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=unit3}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=code3}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
T {switch, drops under 10 mV} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6[15:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=unit4}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {16 LSB, 1u/2u units} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=unit4}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=code4}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
T {switch, drops under 10 mV} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M7 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l46 lab=pcas}
C {lab_pin.sym} 280 400 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 320 400 0 1 {name=l48 lab=vdd}
T {diode, 4 PMOS units of 4u/0.5u} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M8 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=pcas}
C {lab_pin.sym} 620 430 0 1 {name=l50 lab=vbp}
C {lab_pin.sym} 580 400 0 0 {name=l51 lab=vbcasp}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=pcas}
T {cascode matches the tank sources, own well on its source} 560 445 0 0 0.2 0.2 {}
T {Every mirror unit is its own 1u/2u device, repeated rather than folded, because the kit bins nfet_01v8 on the total width and a 4 um device of four fingers carries 37 % less than four single units.} 0 -420 0 0 0.25 0.25 {}
