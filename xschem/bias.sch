v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -180 -300 0 0 {name=p2 lab=isense}
C {opin.sym} -60 -300 0 0 {name=p3 lab=vbcasp}
C {opin.sym} 60 -300 0 0 {name=p4 lab=vbcg}
C {opin.sym} 180 -300 0 0 {name=p5 lab=vcm}
C {iopin.sym} 300 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 420 -300 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[9:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 single 1u/2u units, 1 uA each, the same device as the DAC units} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=32 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vbcasp}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {same as M5, 10 uA into M3} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbcasp}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {triode, sets vbcasp near 40 mV cold and 90 mV hot} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4[9:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {10 uA into the PMOS mirror} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=32 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {eight 4u/0.5u units, low Vdsat for M6} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 W=32 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=vbcg}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vdd}
T {same as M5, 10 uA into the gate replica} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=vbcg}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=cgres}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=vbcg}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vss}
T {M1 replica, source lifted like the tank} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l29 lab=cgres}
C {lab_pin.sym} 600 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=vss}
T {about 28k, sets the tank where M1 when hot and M2 when cold keep the same room} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 W=32 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 920 200 0 1 {name=l35 lab=vdd}
T {same as M5, 10 uA into R2} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R2 W=0.35 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 1200 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=vss}
T {about 7.7k, vcm near 0.09 V} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 0 430 0 1 {name=l40 lab=vss}
T {0.8 pF, holds the termination centre tap} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l41 lab=vbcg}
C {lab_pin.sym} 300 430 0 1 {name=l42 lab=vss}
T {0.45 pF, common-gate reference} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9[19:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l43 lab=isense}
C {lab_pin.sym} 620 430 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 620 400 0 1 {name=l46 lab=vss}
T {20 uA for the sense preamp} 560 445 0 0 0.2 0.2 {}
T {vbcasp rises with temperature because M3 carries a PTAT current in triode. The X-side cascodes need the room when hot, the tank-side sources when cold.} 0 -420 0 0 0.25 0.25 {}
