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
C {iopin.sym} 420 -300 0 0 {name=p7 lab=m1g}
C {ipin.sym} 540 -300 0 0 {name=p8 lab=cal_en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=28 L=0.35 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gm2 near 3.5 mS, L=0.35 sets C_X for G_x near 8} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tank}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=m1g}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {gm1 near 0.4 mS, W follows the X current to hold the tank level} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=20 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vddx}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=xgate}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vddx}
T {4 long units, 0.27 V of overdrive keeps its noise current low} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=10 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vddx}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=xgate}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=xgate}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vddx}
T {diode for M3, 2 units, 5 um fingers leave M10 its headroom} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=tsrc}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {16 units into the tank, 4 moved to X} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=tsrc}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=tank}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vbcasp}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=tsrc}
T {cascode in its own well, tied to its source, to keep the body effect out of the headroom} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M7 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=unitsrc}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vdd}
T {2 units of the DAC mirror feed M4} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=unitsrc}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=ngate}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=vbcasp}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=unitsrc}
T {cascode in its own well, as on the DAC diode} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M9 W=48 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=ngate}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=ngate}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
T {wide, so M10 stays saturated under M4 at 1.62 V after the drop of RF} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 W=48 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=xgate}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=ngate}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {copy of M9 into M4} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l41 lab=xgate}
C {lab_pin.sym} 0 430 0 1 {name=l42 lab=vddx}
T {holds xgate to vddx at 915 MHz, DAC steps still settle in 40 ns} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RF W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 1 {name=lrfp lab=vdd}
C {lab_pin.sym} 300 430 0 1 {name=lrfm lab=vddx}
C {lab_pin.sym} 280 400 0 0 {name=lrfb lab=vss}
T {filter of vddx, drops 10 to 25 mV} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MCF W=120 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=lcfd lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=lcfs lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=lcfg lab=vddx}
C {lab_pin.sym} 620 400 0 1 {name=lcfb lab=vss}
T {3.8 pF, vddx corner near 120 MHz} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RG W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=lrgp lab=vbcg}
C {lab_pin.sym} 1200 430 0 1 {name=lrgm lab=m1g}
C {lab_pin.sym} 1180 400 0 0 {name=lrgb lab=vss}
T {106 kohm, m1g follows the tank common mode} 1160 445 0 0 0.2 0.2 {}
T {X and its source hang on vddx, filtered from vdd by RF and MCF, so the supply ripple does not reach X through M3, where G_x would amplify it. The two gyrators join m1g, so it is a virtual ground for the differential signal and floats for the common mode. MSW holds m1g on vbcg while cal_en is high, so the calibration oscillation runs as on a fixed gate.} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSW W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=lswd lab=vbcg}
C {lab_pin.sym} 20 630 0 1 {name=lsws lab=m1g}
C {lab_pin.sym} -20 600 0 0 {name=lswg lab=swg}
C {lab_pin.sym} 20 600 0 1 {name=lswb lab=vbcg}
T {ties m1g to vbcg while calibrating, well on vbcg} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=lspd lab=vddx}
C {lab_pin.sym} 320 630 0 1 {name=lsps lab=swg}
C {lab_pin.sym} 280 600 0 0 {name=lspg lab=cal_en}
C {lab_pin.sym} 320 600 0 1 {name=lspb lab=vddx}
T {holds the switch off from the quiet vddx} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=lsnd lab=swg}
C {lab_pin.sym} 620 630 0 1 {name=lsns lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=lsng lab=cal_en}
C {lab_pin.sym} 620 600 0 1 {name=lsnb lab=vss}
T {turns the switch on} 560 645 0 0 0.2 0.2 {}
