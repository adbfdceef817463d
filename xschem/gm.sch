v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -180 -300 0 0 {name=p2 lab=inn}
C {iopin.sym} -60 -300 0 0 {name=p3 lab=tankp}
C {iopin.sym} 60 -300 0 0 {name=p4 lab=tankn}
C {ipin.sym} 180 -300 0 0 {name=p5 lab=vcm}
C {ipin.sym} 300 -300 0 0 {name=p6 lab=vbp}
C {ipin.sym} 420 -300 0 0 {name=p7 lab=mute}
C {iopin.sym} 540 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} 660 -300 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP0 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {three 150 ohm units make the 50 ohm arm} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RP1 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=inp}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {three 150 ohm units make the 50 ohm arm} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RP2 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=vcm}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
T {three 150 ohm units make the 50 ohm arm} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RN0 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 900 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {three 150 ohm units make the 50 ohm arm} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RN1 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=vcm}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vss}
T {three 150 ohm units make the 50 ohm arm} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RN2 W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l16 lab=inn}
C {lab_pin.sym} 0 230 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vss}
T {three 150 ohm units make the 50 ohm arm} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M1 W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 320 200 0 1 {name=l22 lab=vdd}
T {nine DAC diodes, gate never switched} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M2 W=100 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 230 0 1 {name=l24 lab=main}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=gate_main}
C {lab_pin.sym} 620 200 0 1 {name=l26 lab=tail}
T {switch, drops about 20 mV at ss_cold} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M3 W=100 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 920 230 0 1 {name=l28 lab=dummy}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=gate_dummy}
C {lab_pin.sym} 920 200 0 1 {name=l30 lab=tail}
T {same as M2} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M4 W=55 L=0.35 nf=11 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=main}
C {lab_pin.sym} 1220 230 0 1 {name=l32 lab=tankn}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1220 200 0 1 {name=l34 lab=tail}
T {wide for a low Vsg, L=0.35 keeps gds off the tank} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 W=55 L=0.35 nf=11 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=main}
C {lab_pin.sym} 20 430 0 1 {name=l36 lab=tankp}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=tail}
T {same as M4} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M6 W=55 L=0.35 nf=11 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=dummy}
C {lab_pin.sym} 320 430 0 1 {name=l40 lab=tankn}
C {lab_pin.sym} 280 400 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=tail}
T {same as M4, so the tail sees one voltage} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M7 W=55 L=0.35 nf=11 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l43 lab=dummy}
C {lab_pin.sym} 620 430 0 1 {name=l44 lab=tankp}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 620 400 0 1 {name=l46 lab=tail}
T {same as M4} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RK1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 900 430 0 1 {name=l48 lab=main}
C {lab_pin.sym} 880 400 0 0 {name=l49 lab=vss}
T {about 190k, keeps the idle side charged} 860 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RK2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 1200 430 0 1 {name=l51 lab=dummy}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=vss}
T {same as RK1} 1160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=mute_b}
C {lab_pin.sym} -20 600 0 0 {name=l55 lab=mute}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
T {inverter, drives only gates} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l57 lab=mute_b}
C {lab_pin.sym} 320 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l59 lab=mute}
C {lab_pin.sym} 320 600 0 1 {name=l60 lab=vss}
T {inverter, drives only gates} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l62 lab=stack1}
C {lab_pin.sym} 580 600 0 0 {name=l63 lab=mute_b}
C {lab_pin.sym} 620 600 0 1 {name=l64 lab=vdd}
T {series pair, opens M2 about 15 ns after the edge} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l65 lab=stack1}
C {lab_pin.sym} 920 630 0 1 {name=l66 lab=gate_main}
C {lab_pin.sym} 880 600 0 0 {name=l67 lab=gate_dummy}
C {lab_pin.sym} 920 600 0 1 {name=l68 lab=vdd}
T {series pair, opens M2 about 15 ns after the edge} 860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l69 lab=gate_main}
C {lab_pin.sym} 1220 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l71 lab=mute_b}
C {lab_pin.sym} 1220 600 0 1 {name=l72 lab=vss}
T {long, closes M2 within about 9 ns} 1160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=gate_main}
C {lab_pin.sym} 20 830 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=gate_dummy}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vss}
T {same as M12} -40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l78 lab=stack2}
C {lab_pin.sym} 280 800 0 0 {name=l79 lab=mute}
C {lab_pin.sym} 320 800 0 1 {name=l80 lab=vdd}
T {same as M10} 260 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l81 lab=stack2}
C {lab_pin.sym} 620 830 0 1 {name=l82 lab=gate_dummy}
C {lab_pin.sym} 580 800 0 0 {name=l83 lab=gate_main}
C {lab_pin.sym} 620 800 0 1 {name=l84 lab=vdd}
T {same as M11} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 1 {name=l85 lab=gate_dummy}
C {lab_pin.sym} 920 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l87 lab=mute}
C {lab_pin.sym} 920 800 0 1 {name=l88 lab=vss}
T {same as M12} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M17 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l89 lab=gate_dummy}
C {lab_pin.sym} 1220 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l91 lab=gate_main}
C {lab_pin.sym} 1220 800 0 1 {name=l92 lab=vss}
T {same as M12} 1160 845 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1000 0 0 {name=Cwire_tail gnd=vss value=5f m=1}
C {lab_pin.sym} 0 990 0 1 {name=l93 lab=tail}
T {estimated wire load} -40 1030 0 0 0.2 0.2 {}
C {parax_cap.sym} 300 1000 0 0 {name=Cwire_main gnd=vss value=2f m=1}
C {lab_pin.sym} 300 990 0 1 {name=l94 lab=main}
T {estimated wire load} 260 1030 0 0 0.2 0.2 {}
C {parax_cap.sym} 600 1000 0 0 {name=Cwire_dummy gnd=vss value=2f m=1}
C {lab_pin.sym} 600 990 0 1 {name=l95 lab=dummy}
T {estimated wire load} 560 1030 0 0 0.2 0.2 {}
T {Mute moves the tail current from the input pair to the dummy pair through M2 and M3. The two NOR gates close one switch before they open the other, and their long devices ramp the gates, because a fast edge takes the charge of the idle side from the tank. The tail gate stays on vbp in both modes.} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MCT W=60 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=lctd lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=lcts lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=lctg lab=tail}
C {lab_pin.sym} 20 1400 0 1 {name=lctb lab=vss}
T {0.9 pF, tail ripple to vss} -40 1445 0 0 0.2 0.2 {}
