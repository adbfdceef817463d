v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tankp}
C {iopin.sym} -180 -300 0 0 {name=p2 lab=tankn}
C {ipin.sym} -60 -300 0 0 {name=p3 lab=cal_en}
C {ipin.sym} 60 -300 0 0 {name=p4 lab=vbp}
C {ipin.sym} 180 -300 0 0 {name=p5 lab=vcm}
C {iopin.sym} 300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 420 -300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gon}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {8 units, about 80 uA at mid code} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MX W=48 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=src}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tankp}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=tankn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=src}
T {cross-coupled, own well} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MY W=48 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=tankn}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=tankp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=src}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MU W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=dsrc}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=goff}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {dummy tail} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MV W=48 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=dsrc}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=tankp}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=dsrc}
T {dummy pair, fixed gates} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MW W=48 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=dsrc}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=tankn}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=dsrc}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=cal_en_b}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=cal_en}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vdd}
T {inverter} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MJ W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=cal_en_b}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=cal_en}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=gon}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=cal_en}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
T {pass gate to vbp} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=gon}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=cal_en_b}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MC W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=gon}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=cal_en}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
T {parks the gate at vdd} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=vbp}
C {lab_pin.sym} 320 430 0 1 {name=l46 lab=goff}
C {lab_pin.sym} 280 400 0 0 {name=l47 lab=cal_en_b}
C {lab_pin.sym} 320 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=ME W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 620 430 0 1 {name=l50 lab=goff}
C {lab_pin.sym} 580 400 0 0 {name=l51 lab=cal_en}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l54 lab=goff}
C {lab_pin.sym} 880 400 0 0 {name=l55 lab=cal_en_b}
C {lab_pin.sym} 920 400 0 1 {name=l56 lab=vdd}
T {The pair is wide and short so it runs near weak inversion and compresses early.} -300 -400 0 0 0.3 0.3 {}
