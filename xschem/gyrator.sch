v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tank}
C {ipin.sym} -180 -300 0 0 {name=p2 lab=vbcg}
C {ipin.sym} -60 -300 0 0 {name=p3 lab=vbp}
C {ipin.sym} 60 -300 0 0 {name=p4 lab=vbcasp}
C {iopin.sym} 180 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 300 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=20 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gm2 near 3.7 mS, L=0.25 keeps gm2 ro2 above 25} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tank}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vbcg}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {gm1 near 0.23 mS sets L with C_X} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=xsrc}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {2 units into X} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=xsrc}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=x}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vbcasp}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {cascode keeps X lightly loaded} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=72 L=0.5 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=tsrc}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {18 units into the tank} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 W=72 L=0.5 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=tsrc}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=tank}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vbcasp}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vdd}
T {cascode} -40 245 0 0 0.2 0.2 {}
C {parax_cap.sym} 300 200 0 0 {name=Cwire_x gnd=vss value=2f m=1}
C {lab_pin.sym} 300 190 0 1 {name=l25 lab=x}
T {estimated wire load} 260 230 0 0 0.2 0.2 {}
C {parax_cap.sym} 600 200 0 0 {name=Cwire_tank gnd=vss value=5f m=1}
C {lab_pin.sym} 600 190 0 1 {name=l26 lab=tank}
T {estimated wire load} 560 230 0 0 0.2 0.2 {}
