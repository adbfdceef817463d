v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tankp}
C {iopin.sym} -180 -300 0 0 {name=p2 lab=tankn}
C {ipin.sym} -60 -300 0 0 {name=p3 lab=q2}
C {ipin.sym} 60 -300 0 0 {name=p4 lab=q1}
C {ipin.sym} 180 -300 0 0 {name=p5 lab=q0}
C {ipin.sym} 300 -300 0 0 {name=p6 lab=vbp}
C {iopin.sym} 420 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 540 -300 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tankp}
T {about 0.58 pF, six times the gate load} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CN model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=gn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=tankn}
T {same as CP, bottom plate on the tank} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RP W=0.35 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=vss}
T {about 200k, corner near 1.4 MHz} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RN W=0.35 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l8 lab=gn}
C {lab_pin.sym} 900 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=vss}
T {same as RP} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MT W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=src}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vdd}
T {always-on part, two units, 10/16 of the DAC diode} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MX W=5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=src}
C {lab_pin.sym} 620 230 0 1 {name=l18 lab=tankp}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=src}
T {L=0.5 keeps gm tracking M1} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MY W=5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=src}
C {lab_pin.sym} 920 230 0 1 {name=l22 lab=tankn}
C {lab_pin.sym} 880 200 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=src}
T {same as MX, own well} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MT0 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=src0}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=g0}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vdd}
T {1 unit of MT} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MX0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=src0}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=tankp}
C {lab_pin.sym} -20 400 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=src0}
T {1 unit of MX} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MY0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=src0}
C {lab_pin.sym} 320 430 0 1 {name=l34 lab=tankn}
C {lab_pin.sym} 280 400 0 0 {name=l35 lab=gp}
C {lab_pin.sym} 320 400 0 1 {name=l36 lab=src0}
T {1 unit of MY} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MU0 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l38 lab=dsrc0}
C {lab_pin.sym} 580 400 0 0 {name=l39 lab=d0}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=vdd}
T {dummy tail, same as MT0} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MV0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l41 lab=dsrc0}
C {lab_pin.sym} 920 430 0 1 {name=l42 lab=tankp}
C {lab_pin.sym} 880 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l44 lab=dsrc0}
T {dummy, same as MX0} 860 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MW0 W=2.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=dsrc0}
C {lab_pin.sym} 1220 430 0 1 {name=l46 lab=tankn}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=dsrc0}
T {dummy, same as MY0} 1160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=q0_b}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=q0}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {inverter, drives only gates} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MJ0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=q0_b}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
T {inverter, drives only gates} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MA0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=g0}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=q0}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=vss}
T {pass gate to vbp, carries no DC} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MB0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 920 630 0 1 {name=l62 lab=g0}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=q0_b}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=vdd}
T {pass gate to vbp, carries no DC} 860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MC0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l66 lab=g0}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=q0}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vdd}
T {parks the gate at vdd} 1160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MD0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 20 830 0 1 {name=l70 lab=d0}
C {lab_pin.sym} -20 800 0 0 {name=l71 lab=q0_b}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vss}
T {pass gate to vbp, carries no DC} -40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=ME0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 320 830 0 1 {name=l74 lab=d0}
C {lab_pin.sym} 280 800 0 0 {name=l75 lab=q0}
C {lab_pin.sym} 320 800 0 1 {name=l76 lab=vdd}
T {pass gate to vbp, carries no DC} 260 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MF0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l78 lab=d0}
C {lab_pin.sym} 580 800 0 0 {name=l79 lab=q0_b}
C {lab_pin.sym} 620 800 0 1 {name=l80 lab=vdd}
T {parks the gate at vdd} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MT1 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l82 lab=src1}
C {lab_pin.sym} 880 800 0 0 {name=l83 lab=g1}
C {lab_pin.sym} 920 800 0 1 {name=l84 lab=vdd}
T {2 units of MT} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MX1 W=5.0 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l85 lab=src1}
C {lab_pin.sym} 1220 830 0 1 {name=l86 lab=tankp}
C {lab_pin.sym} 1180 800 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 1220 800 0 1 {name=l88 lab=src1}
T {2 units of MX} 1160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MY1 W=5.0 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l89 lab=src1}
C {lab_pin.sym} 20 1030 0 1 {name=l90 lab=tankn}
C {lab_pin.sym} -20 1000 0 0 {name=l91 lab=gp}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=src1}
T {2 units of MY} -40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MU1 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l94 lab=dsrc1}
C {lab_pin.sym} 280 1000 0 0 {name=l95 lab=d1}
C {lab_pin.sym} 320 1000 0 1 {name=l96 lab=vdd}
T {dummy tail, same as MT1} 260 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MV1 W=5.0 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l97 lab=dsrc1}
C {lab_pin.sym} 620 1030 0 1 {name=l98 lab=tankp}
C {lab_pin.sym} 580 1000 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l100 lab=dsrc1}
T {dummy, same as MX1} 560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MW1 W=5.0 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l101 lab=dsrc1}
C {lab_pin.sym} 920 1030 0 1 {name=l102 lab=tankn}
C {lab_pin.sym} 880 1000 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l104 lab=dsrc1}
T {dummy, same as MY1} 860 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l106 lab=q1_b}
C {lab_pin.sym} 1180 1000 0 0 {name=l107 lab=q1}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=vdd}
T {inverter, drives only gates} 1160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MJ1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l109 lab=q1_b}
C {lab_pin.sym} 20 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l111 lab=q1}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=vss}
T {inverter, drives only gates} -40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 320 1230 0 1 {name=l114 lab=g1}
C {lab_pin.sym} 280 1200 0 0 {name=l115 lab=q1}
C {lab_pin.sym} 320 1200 0 1 {name=l116 lab=vss}
T {pass gate to vbp, carries no DC} 260 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 620 1230 0 1 {name=l118 lab=g1}
C {lab_pin.sym} 580 1200 0 0 {name=l119 lab=q1_b}
C {lab_pin.sym} 620 1200 0 1 {name=l120 lab=vdd}
T {pass gate to vbp, carries no DC} 560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l122 lab=g1}
C {lab_pin.sym} 880 1200 0 0 {name=l123 lab=q1}
C {lab_pin.sym} 920 1200 0 1 {name=l124 lab=vdd}
T {parks the gate at vdd} 860 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 1220 1230 0 1 {name=l126 lab=d1}
C {lab_pin.sym} 1180 1200 0 0 {name=l127 lab=q1_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l128 lab=vss}
T {pass gate to vbp, carries no DC} 1160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=ME1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l129 lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l130 lab=d1}
C {lab_pin.sym} -20 1400 0 0 {name=l131 lab=q1}
C {lab_pin.sym} 20 1400 0 1 {name=l132 lab=vdd}
T {pass gate to vbp, carries no DC} -40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MF1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 320 1430 0 1 {name=l134 lab=d1}
C {lab_pin.sym} 280 1400 0 0 {name=l135 lab=q1_b}
C {lab_pin.sym} 320 1400 0 1 {name=l136 lab=vdd}
T {parks the gate at vdd} 260 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MT2 W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 1430 0 1 {name=l138 lab=src2}
C {lab_pin.sym} 580 1400 0 0 {name=l139 lab=g2}
C {lab_pin.sym} 620 1400 0 1 {name=l140 lab=vdd}
T {4 units of MT} 560 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MX2 W=10.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1370 0 1 {name=l141 lab=src2}
C {lab_pin.sym} 920 1430 0 1 {name=l142 lab=tankp}
C {lab_pin.sym} 880 1400 0 0 {name=l143 lab=gn}
C {lab_pin.sym} 920 1400 0 1 {name=l144 lab=src2}
T {4 units of MX} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MY2 W=10.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1370 0 1 {name=l145 lab=src2}
C {lab_pin.sym} 1220 1430 0 1 {name=l146 lab=tankn}
C {lab_pin.sym} 1180 1400 0 0 {name=l147 lab=gp}
C {lab_pin.sym} 1220 1400 0 1 {name=l148 lab=src2}
T {4 units of MY} 1160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MU2 W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l150 lab=dsrc2}
C {lab_pin.sym} -20 1600 0 0 {name=l151 lab=d2}
C {lab_pin.sym} 20 1600 0 1 {name=l152 lab=vdd}
T {dummy tail, same as MT2} -40 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MV2 W=10.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1570 0 1 {name=l153 lab=dsrc2}
C {lab_pin.sym} 320 1630 0 1 {name=l154 lab=tankp}
C {lab_pin.sym} 280 1600 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=l156 lab=dsrc2}
T {dummy, same as MX2} 260 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MW2 W=10.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1570 0 1 {name=l157 lab=dsrc2}
C {lab_pin.sym} 620 1630 0 1 {name=l158 lab=tankn}
C {lab_pin.sym} 580 1600 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l160 lab=dsrc2}
T {dummy, same as MY2} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MI2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 920 1630 0 1 {name=l162 lab=q2_b}
C {lab_pin.sym} 880 1600 0 0 {name=l163 lab=q2}
C {lab_pin.sym} 920 1600 0 1 {name=l164 lab=vdd}
T {inverter, drives only gates} 860 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MJ2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1570 0 1 {name=l165 lab=q2_b}
C {lab_pin.sym} 1220 1630 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 1220 1600 0 1 {name=l168 lab=vss}
T {inverter, drives only gates} 1160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l169 lab=vbp}
C {lab_pin.sym} 20 1830 0 1 {name=l170 lab=g2}
C {lab_pin.sym} -20 1800 0 0 {name=l171 lab=q2}
C {lab_pin.sym} 20 1800 0 1 {name=l172 lab=vss}
T {pass gate to vbp, carries no DC} -40 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1770 0 1 {name=l173 lab=vbp}
C {lab_pin.sym} 320 1830 0 1 {name=l174 lab=g2}
C {lab_pin.sym} 280 1800 0 0 {name=l175 lab=q2_b}
C {lab_pin.sym} 320 1800 0 1 {name=l176 lab=vdd}
T {pass gate to vbp, carries no DC} 260 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1770 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l178 lab=g2}
C {lab_pin.sym} 580 1800 0 0 {name=l179 lab=q2}
C {lab_pin.sym} 620 1800 0 1 {name=l180 lab=vdd}
T {parks the gate at vdd} 560 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 1 {name=l181 lab=vbp}
C {lab_pin.sym} 920 1830 0 1 {name=l182 lab=d2}
C {lab_pin.sym} 880 1800 0 0 {name=l183 lab=q2_b}
C {lab_pin.sym} 920 1800 0 1 {name=l184 lab=vss}
T {pass gate to vbp, carries no DC} 860 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=ME2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1770 0 1 {name=l185 lab=vbp}
C {lab_pin.sym} 1220 1830 0 1 {name=l186 lab=d2}
C {lab_pin.sym} 1180 1800 0 0 {name=l187 lab=q2}
C {lab_pin.sym} 1220 1800 0 1 {name=l188 lab=vdd}
T {pass gate to vbp, carries no DC} 1160 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MF2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l190 lab=d2}
C {lab_pin.sym} -20 2000 0 0 {name=l191 lab=q2_b}
C {lab_pin.sym} 20 2000 0 1 {name=l192 lab=vdd}
T {parks the gate at vdd} -40 2045 0 0 0.2 0.2 {}
T {The pair gates sit at vss through RP and RN, so the tails keep their room at 1.62 V. The dummy gates share that bias, and the tank DC current does not change with the Q code.} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MCS_src W=60 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=lcsrc_d lab=vss}
C {lab_pin.sym} 20 2230 0 1 {name=lcsrc_s lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=lcsrc_g lab=src}
C {lab_pin.sym} 20 2200 0 1 {name=lcsrc_b lab=vss}
T {4 fingers, 120 fF each, tail to vss} -40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MCS_src0 W=30 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2170 0 1 {name=lcsrc0_d lab=vss}
C {lab_pin.sym} 320 2230 0 1 {name=lcsrc0_s lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=lcsrc0_g lab=src0}
C {lab_pin.sym} 320 2200 0 1 {name=lcsrc0_b lab=vss}
T {2 fingers, 120 fF each, tail to vss} 260 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MCS_src1 W=60 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2170 0 1 {name=lcsrc1_d lab=vss}
C {lab_pin.sym} 620 2230 0 1 {name=lcsrc1_s lab=vss}
C {lab_pin.sym} 580 2200 0 0 {name=lcsrc1_g lab=src1}
C {lab_pin.sym} 620 2200 0 1 {name=lcsrc1_b lab=vss}
T {4 fingers, 120 fF each, tail to vss} 560 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MCS_src2 W=120 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2170 0 1 {name=lcsrc2_d lab=vss}
C {lab_pin.sym} 920 2230 0 1 {name=lcsrc2_s lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=lcsrc2_g lab=src2}
C {lab_pin.sym} 920 2200 0 1 {name=lcsrc2_b lab=vss}
T {8 fingers, 120 fF each, tail to vss} 860 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MCS_dsrc0 W=30 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2170 0 1 {name=lcdsrc0_d lab=vss}
C {lab_pin.sym} 1220 2230 0 1 {name=lcdsrc0_s lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=lcdsrc0_g lab=dsrc0}
C {lab_pin.sym} 1220 2200 0 1 {name=lcdsrc0_b lab=vss}
T {2 fingers, 120 fF each, tail to vss} 1160 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MCS_dsrc1 W=60 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 1 {name=lcdsrc1_d lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=lcdsrc1_s lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=lcdsrc1_g lab=dsrc1}
C {lab_pin.sym} 20 2400 0 1 {name=lcdsrc1_b lab=vss}
T {4 fingers, 120 fF each, tail to vss} -40 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MCS_dsrc2 W=120 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2370 0 1 {name=lcdsrc2_d lab=vss}
C {lab_pin.sym} 320 2430 0 1 {name=lcdsrc2_s lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=lcdsrc2_g lab=dsrc2}
C {lab_pin.sym} 320 2400 0 1 {name=lcdsrc2_b lab=vss}
T {8 fingers, 120 fF each, tail to vss} 260 2445 0 0 0.2 0.2 {}
