v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {div2: TSPC divide-by-2} -400 -120 0 0 0.4 0.4 {}
T {first stage} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1: 1.68 um, for 1.5 GHz at ss_cold} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {M2: 1.68 um, for 1.5 GHz at ss_cold} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {M3: 1.26 um, about the strength of M1 and M2 in series} 890 40 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 0 0 0 {name=Cwire_x gnd=vss value=1f m=1}
C {lab_pin.sym} 1260 -10 0 0 {name=l13 lab=x}
T {estimated wire load} 1290 20 0 0 0.2 0.2 {}
T {second stage} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l14 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l17 lab=vdd}
T {M4: 1.68 um, precharges y within a half period at 1.5 GHz} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 230 0 0 {name=l18 lab=y}
C {lab_pin.sym} 400 260 0 0 {name=l19 lab=x}
C {lab_pin.sym} 440 290 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 440 260 0 0 {name=l21 lab=vss}
T {M5: 1.26 um, stacked with M6} 470 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 820 260 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 860 290 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l25 lab=vss}
T {M6: 1.26 um, stacked pair discharges within a half period} 890 300 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 260 0 0 {name=Cwire_y gnd=vss value=1f m=1}
C {lab_pin.sym} 1260 250 0 0 {name=l26 lab=y}
T {estimated wire load} 1290 280 0 0 0.2 0.2 {}
T {third stage} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=qb}
C {lab_pin.sym} -20 520 0 0 {name=l28 lab=y}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l30 lab=vdd}
T {M7: 1.68 um, same as M1} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M8 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 490 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 400 520 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 440 550 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 440 520 0 0 {name=l34 lab=vss}
T {M8: 1.26 um, stacked pair discharges within a half period} 470 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 490 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 820 520 0 0 {name=l36 lab=y}
C {lab_pin.sym} 860 550 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l38 lab=vss}
T {M9: 1.26 um, stacked with M8} 890 560 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 520 0 0 {name=Cwire_qb gnd=vss value=1f m=1}
C {lab_pin.sym} 1260 510 0 0 {name=l39 lab=qb}
T {estimated wire load} 1290 540 0 0 0.2 0.2 {}
T {output buffer} 0 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 0 {name=l40 lab=q}
C {lab_pin.sym} -20 780 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 20 810 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l43 lab=vss}
T {M10: sized to drive the next div2 or a buf_2} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=M11 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 810 0 0 {name=l44 lab=q}
C {lab_pin.sym} 400 780 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 440 750 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l47 lab=vdd}
T {M11: sized to drive the next div2 or a buf_2} 470 820 0 0 0.2 0.2 {}
C {parax_cap.sym} 840 780 0 0 {name=Cwire_q gnd=vss value=1f m=1}
C {lab_pin.sym} 840 770 0 0 {name=l48 lab=q}
T {estimated wire load} 870 800 0 0 0.2 0.2 {}
T {keepers} 0 950 0 0 0.3 0.3 {}
T {While ck is parked (sense disabled) x, y and qb would float and can settle near mid-rail, with crowbar current in the next stage. M12 to M15 hold them and are weak, so the clocked devices still win.} 0 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 0 {name=l49 lab=qb}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=q}
C {lab_pin.sym} 20 1010 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l52 lab=vdd}
T {M12: 0.42/1, weak so M7 to M9 overpower it} 50 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1010 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 400 1040 0 0 {name=l54 lab=q}
C {lab_pin.sym} 440 1070 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l56 lab=vss}
T {M13: 0.42/1, weak so M7 to M9 overpower it} 470 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M14 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1010 0 0 {name=l57 lab=x}
C {lab_pin.sym} 820 1040 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 860 1070 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l60 lab=vss}
T {M14: 0.42/4, slow against the evaluation of y} 890 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1070 0 0 {name=l61 lab=y}
C {lab_pin.sym} 1240 1040 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1280 1010 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l64 lab=vdd}
T {M15: 0.42/2, weak so M5 and M6 overpower it} 1310 1080 0 0 0.2 0.2 {}
