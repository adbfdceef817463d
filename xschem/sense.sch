v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tankp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=tankn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {sense: tank to CMOS clock} -400 -120 0 0 0.4 0.4 {}
T {bias and enable} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MB: 2/0.5, long L so the mirrors track at 20 uA} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {MG: minimum, carries no DC} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MO W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {MO: minimum, parks vbp at vdd so every mirror is off} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {MEN: minimum, drives only gates} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {MEP: minimum, drives only gates} 1730 40 0 0 0.2 0.2 {}
T {input coupling} 0 170 0 0 0.3 0.3 {}
T {The gates sit at vss through RIP and RIN. pfet_01v8 needs about 0.95 V of gate drive at ss_cold, so a 0.6 V tank on the gates would leave the tail no room at 1.62 V.} 0 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CIP model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=tankp}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=gp}
T {CIP: about 45 fF, so the gate gets 87 % of the tank swing} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 260 0 0 {name=CIN model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=tankn}
C {lab_pin.sym} 420 290 0 0 {name=l24 lab=gn}
T {CIN: same as CIP, so both tank nodes see one load} 470 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=RIP W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 840 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l27 lab=vss}
T {RIP: about 65 kOhm, high-pass near 50 MHz} 890 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=RIN W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 230 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 1260 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=vss}
T {RIN: same as RIP} 1310 300 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 260 0 0 {name=Cwire_gp gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 250 0 0 {name=l31 lab=gp}
T {estimated wire load} 1710 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 2100 260 0 0 {name=Cwire_gn gnd=vss value=1f m=1}
C {lab_pin.sym} 2100 250 0 0 {name=l32 lab=gn}
T {estimated wire load} 2130 280 0 0 0.2 0.2 {}
T {preamp} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MT W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vdd}
T {MT: 4 fingers of MB, 80 uA tail} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MIP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 550 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 440 490 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 440 520 0 0 {name=l40 lab=tail}
T {MIP: 3/0.15, small gate charge through CIP; bulk on tail} 470 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MIN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 550 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 860 490 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 860 520 0 0 {name=l44 lab=tail}
T {MIN: same as MIP} 890 560 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 520 0 0 {name=Cwire_tail gnd=vss value=1f m=1}
C {lab_pin.sym} 1260 510 0 0 {name=l45 lab=tail}
T {estimated wire load} 1290 540 0 0 0.2 0.2 {}
T {preamp load} 0 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=RLP W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 0 810 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=vss}
T {RLP: about 5.6 kOhm, the 0.22 V drop keeps MIP and MIN saturated at ff_hot} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=RLN W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 750 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 420 810 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l51 lab=vss}
T {RLN: same as RLP} 470 820 0 0 0.2 0.2 {}
C {parax_cap.sym} 840 780 0 0 {name=Cwire_outp gnd=vss value=2f m=1}
C {lab_pin.sym} 840 770 0 0 {name=l52 lab=outp}
T {estimated wire load} 870 800 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 780 0 0 {name=Cwire_outn gnd=vss value=2f m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l53 lab=outn}
T {estimated wire load} 1290 800 0 0 0.2 0.2 {}
T {first gain stage} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CC model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 0 1070 0 0 {name=l55 lab=ain}
T {CC: about 100 fF, ten times the stage input} 50 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1040 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 420 1070 0 0 {name=l57 lab=vss}
T {CD: about 9 fF, the load CC presents, keeps outn like outp} 470 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MAN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1010 0 0 {name=l58 lab=a1}
C {lab_pin.sym} 820 1040 0 0 {name=l59 lab=ain}
C {lab_pin.sym} 860 1070 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l61 lab=vss}
T {MAN: 2/0.15 at 60 uA, gain near 4 at 1.5 GHz} 890 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MAP W=6 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1070 0 0 {name=l62 lab=a1}
C {lab_pin.sym} 1240 1040 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 1280 1010 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l65 lab=vdd}
T {MAP: 3 fingers of MB, 60 uA} 1310 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=RA W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l66 lab=ain}
C {lab_pin.sym} 1680 1070 0 0 {name=l67 lab=a1}
C {lab_pin.sym} 1660 1040 0 0 {name=l68 lab=vss}
T {RA: about 65 kOhm, biases the stage at its own load current} 1730 1080 0 0 0.2 0.2 {}
C {parax_cap.sym} 2100 1040 0 0 {name=Cwire_ain gnd=vss value=1f m=1}
C {lab_pin.sym} 2100 1030 0 0 {name=l69 lab=ain}
T {estimated wire load} 2130 1060 0 0 0.2 0.2 {}
C {parax_cap.sym} 2520 1040 0 0 {name=Cwire_a1 gnd=vss value=1f m=1}
C {lab_pin.sym} 2520 1030 0 0 {name=l70 lab=a1}
T {estimated wire load} 2550 1060 0 0 0.2 0.2 {}
T {second gain stage} 0 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l71 lab=a2}
C {lab_pin.sym} -20 1300 0 0 {name=l72 lab=a1}
C {lab_pin.sym} 20 1330 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l74 lab=vss}
T {MBN: same as MAN, so a1 already sits at its bias} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MBP W=6 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1330 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 400 1300 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 440 1270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l78 lab=vdd}
T {MBP: 3 fingers of MB, 60 uA} 470 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1270 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 820 1300 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 860 1330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 860 1300 0 0 {name=l82 lab=vss}
T {MZ: minimum, parks a2 at vss when disabled} 890 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l83 lab=a2}
C {lab_pin.sym} 1260 1330 0 0 {name=l84 lab=sbin}
T {CS: about 50 fF, ten times the inverter input} 1310 1340 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 1300 0 0 {name=Cwire_a2 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 1290 0 0 {name=l85 lab=a2}
T {estimated wire load} 1710 1320 0 0 0.2 0.2 {}
C {parax_cap.sym} 2100 1300 0 0 {name=Cwire_sbin gnd=vss value=1f m=1}
C {lab_pin.sym} 2100 1290 0 0 {name=l86 lab=sbin}
T {estimated wire load} 2130 1320 0 0 0.2 0.2 {}
T {self-biased inverter} 0 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 0 {name=l87 lab=sbout}
C {lab_pin.sym} -20 1560 0 0 {name=l88 lab=sbin}
C {lab_pin.sym} 20 1590 0 0 {name=l89 lab=foot}
C {lab_pin.sym} 20 1560 0 0 {name=l90 lab=vss}
T {MSN: 0.84/0.15, small for a low crowbar current} 50 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MSP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1590 0 0 {name=l91 lab=sbout}
C {lab_pin.sym} 400 1560 0 0 {name=l92 lab=sbin}
C {lab_pin.sym} 440 1530 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 440 1560 0 0 {name=l94 lab=vdd}
T {MSP: twice MSN, trip near mid-rail} 470 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1530 0 0 {name=l95 lab=foot}
C {lab_pin.sym} 820 1560 0 0 {name=l96 lab=en}
C {lab_pin.sym} 860 1590 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 860 1560 0 0 {name=l98 lab=vss}
T {MF: 2/0.15, wide so the trip point barely moves} 890 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1560 0 0 {name=RF W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l99 lab=sbin}
C {lab_pin.sym} 1260 1590 0 0 {name=l100 lab=sbout}
C {lab_pin.sym} 1240 1560 0 0 {name=l101 lab=vss}
T {RF: about 65 kOhm, holds sbin at the trip point} 1310 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MH W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1590 0 0 {name=l102 lab=sbout}
C {lab_pin.sym} 1660 1560 0 0 {name=l103 lab=en}
C {lab_pin.sym} 1700 1530 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1700 1560 0 0 {name=l105 lab=vdd}
T {MH: minimum, parks sbout at vdd when disabled} 1730 1600 0 0 0.2 0.2 {}
C {parax_cap.sym} 2100 1560 0 0 {name=Cwire_sbout gnd=vss value=1f m=1}
C {lab_pin.sym} 2100 1550 0 0 {name=l106 lab=sbout}
T {estimated wire load} 2130 1580 0 0 0.2 0.2 {}
T {output stages} 0 1730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 0 {name=l107 lab=x2}
C {lab_pin.sym} -20 1820 0 0 {name=l108 lab=sbout}
C {lab_pin.sym} 20 1850 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l110 lab=vss}
T {M2N: same ratio as MSN and MSP, so it shares the trip point} 50 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=M2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1850 0 0 {name=l111 lab=x2}
C {lab_pin.sym} 400 1820 0 0 {name=l112 lab=sbout}
C {lab_pin.sym} 440 1790 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 440 1820 0 0 {name=l114 lab=vdd}
T {M2P: same ratio as MSN and MSP, so it shares the trip point} 470 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=M3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1790 0 0 {name=l115 lab=x3}
C {lab_pin.sym} 820 1820 0 0 {name=l116 lab=x2}
C {lab_pin.sym} 860 1850 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 860 1820 0 0 {name=l118 lab=vss}
T {M3N: 1 and 2 um to drive the NOR} 890 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=M3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1850 0 0 {name=l119 lab=x3}
C {lab_pin.sym} 1240 1820 0 0 {name=l120 lab=x2}
C {lab_pin.sym} 1280 1790 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 1820 0 0 {name=l122 lab=vdd}
T {M3P: 1 and 2 um to drive the NOR} 1310 1860 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 1820 0 0 {name=Cwire_x2 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 1810 0 0 {name=l123 lab=x2}
T {estimated wire load} 1710 1840 0 0 0.2 0.2 {}
C {parax_cap.sym} 2100 1820 0 0 {name=Cwire_x3 gnd=vss value=1f m=1}
C {lab_pin.sym} 2100 1810 0 0 {name=l124 lab=x3}
T {estimated wire load} 2130 1840 0 0 0.2 0.2 {}
T {output NOR} 0 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MKA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2050 0 0 {name=l125 lab=ck}
C {lab_pin.sym} -20 2080 0 0 {name=l126 lab=x3}
C {lab_pin.sym} 20 2110 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l128 lab=vss}
T {MKA: 1 um, matches the rising edge of MKC and MKD} 50 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2050 0 0 {name=l129 lab=ck}
C {lab_pin.sym} 400 2080 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 440 2110 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 440 2080 0 0 {name=l132 lab=vss}
T {MKB: minimum, only holds ck low} 470 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2080 0 0 {name=MKC W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2110 0 0 {name=l133 lab=nor}
C {lab_pin.sym} 820 2080 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 860 2050 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 860 2080 0 0 {name=l136 lab=vdd}
T {MKC: 4 um, two in series for the rising edge} 890 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=MKD W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2110 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 1240 2080 0 0 {name=l138 lab=x3}
C {lab_pin.sym} 1280 2050 0 0 {name=l139 lab=nor}
C {lab_pin.sym} 1280 2080 0 0 {name=l140 lab=vdd}
T {MKD: 4 um, two in series for the rising edge} 1310 2120 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 2080 0 0 {name=Cwire_ck gnd=vss value=2f m=1}
C {lab_pin.sym} 1680 2070 0 0 {name=l141 lab=ck}
T {estimated wire load} 1710 2100 0 0 0.2 0.2 {}
