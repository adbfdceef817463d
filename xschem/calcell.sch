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
C {ipin.sym} 180 -300 0 0 {name=p5 lab=vbn}
C {ipin.sym} 300 -300 0 0 {name=p6 lab=vbcg}
C {iopin.sym} 420 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 540 -300 0 0 {name=p8 lab=vss}
T {calcell: calibration oscillator with amplitude control} -300 -560 0 0 0.4 0.4 {}
T {MV and MW take the tail in filter mode, so the tank current is the same in both modes and MX and MY are off.} -300 -420 0 0 0.25 0.25 {}
T {KMP and KMN are inverted in filter mode only. They stand in for the gate capacitance that MX and MY add when on, so the tank frequency does not move between modes.} -300 -460 0 0 0.25 0.25 {}
T {vd integrates the detector current against PK. CK lifts vd at enable so the pair starts at once, and SF parks it 0.25 V under the tank in filter mode.} -300 -500 0 0 0.25 0.25 {}
T {tail and negative-resistance pair} -300 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=64 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MT: 64/0.5, four times the DAC diode, on in both modes} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MX W=56 L=0.17 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=src}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=tankp}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=tankn}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=src}
T {MX: 56/0.17, keeps r above 1.25 at ff_hot code 0; 0.17 um halves the gds of 0.15 um} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MY W=56 L=0.17 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=tankn}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=tankp}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=src}
T {MY: same as MX} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MV W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=src}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=tankp}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=vd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=src}
T {MV: 12/0.15, takes the tail when MX is not needed; 0.15 um matches the old dummy gds} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MW W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=src}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=tankn}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=vd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=src}
T {MW: same as MV} 1640 45 0 0 0.2 0.2 {}
T {capacitance switched in filter mode} -300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 380 0 0 {name=CMP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=l21 lab=tankp}
C {lab_pin.sym} 0 410 0 0 {name=l22 lab=gmp}
T {CMP: about 100 fF} -40 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 380 0 0 {name=CMN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l23 lab=tankn}
C {lab_pin.sym} 420 410 0 0 {name=l24 lab=gmn}
T {CMN: same as CMP} 380 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 380 0 0 {name=KMP W=4.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 350 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 860 410 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 820 380 0 0 {name=l27 lab=gmp}
C {lab_pin.sym} 860 380 0 1 {name=l28 lab=vss}
T {KMP: 4.5/1, inverted in filter mode, sized to the gate capacitance MX gains when on} 800 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 380 0 0 {name=KMN W=4.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 350 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1280 410 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1240 380 0 0 {name=l31 lab=gmn}
C {lab_pin.sym} 1280 380 0 1 {name=l32 lab=vss}
T {KMN: same as KMP} 1220 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 380 0 0 {name=RMP W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 350 0 0 {name=l33 lab=calb}
C {lab_pin.sym} 1680 410 0 0 {name=l34 lab=gmp}
C {lab_pin.sym} 1660 380 0 0 {name=l35 lab=vss}
T {RMP: 150 kohm, settles in 20 ns and loads the tank little} 1640 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RMN W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=calb}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=gmn}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=vss}
T {RMN: same as RMP} -40 645 0 0 0.2 0.2 {}
T {amplitude detector on the preamp outputs} -300 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 980 0 0 {name=CDP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l39 lab=oap}
C {lab_pin.sym} 0 1010 0 0 {name=l40 lab=gdp}
T {CDP: about 140 fF, the gate sees 85 % of the preamp output} -40 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 980 0 0 {name=CDN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l41 lab=oan}
C {lab_pin.sym} 420 1010 0 0 {name=l42 lab=gdn}
T {CDN: same as CDP} 380 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 980 0 0 {name=RDP W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 950 0 0 {name=l43 lab=vbd}
C {lab_pin.sym} 840 1010 0 0 {name=l44 lab=gdp}
C {lab_pin.sym} 820 980 0 0 {name=l45 lab=vss}
T {RDP: 50 kohm, gate bias settles in 8 ns} 800 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 980 0 0 {name=RDN W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 950 0 0 {name=l46 lab=vbd}
C {lab_pin.sym} 1260 1010 0 0 {name=l47 lab=gdn}
C {lab_pin.sym} 1240 980 0 0 {name=l48 lab=vss}
T {RDN: same as RDP} 1220 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 980 0 0 {name=KP W=16 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 950 0 1 {name=l49 lab=dc}
C {lab_pin.sym} 1700 1010 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1660 980 0 0 {name=l51 lab=gdp}
C {lab_pin.sym} 1700 980 0 1 {name=l52 lab=vss}
T {KP: 16/0.3, weak inversion at 1 uA} 1640 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=KN W=16 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l53 lab=dc}
C {lab_pin.sym} 20 1230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l55 lab=gdn}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=vss}
T {KN: same as KP} -40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=KC W=32 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1170 0 1 {name=l57 lab=ddet}
C {lab_pin.sym} 440 1230 0 1 {name=l58 lab=dc}
C {lab_pin.sym} 400 1200 0 0 {name=l59 lab=vcas}
C {lab_pin.sym} 440 1200 0 1 {name=l60 lab=vss}
T {KC: twice KRC, holds the detector drains at the replica drain voltage} 380 1245 0 0 0.2 0.2 {}
T {detector replica and reference} -300 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=KR W=16 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1550 0 1 {name=l61 lab=r0}
C {lab_pin.sym} 20 1610 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -20 1580 0 0 {name=l63 lab=vbd}
C {lab_pin.sym} 20 1580 0 1 {name=l64 lab=vss}
T {KR: same as KP} -40 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1580 0 0 {name=KRC W=16 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1550 0 1 {name=l65 lab=vbd}
C {lab_pin.sym} 440 1610 0 1 {name=l66 lab=r0}
C {lab_pin.sym} 400 1580 0 0 {name=l67 lab=vcas}
C {lab_pin.sym} 440 1580 0 1 {name=l68 lab=vss}
T {KRC: same as KR} 380 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1580 0 0 {name=KV W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1550 0 1 {name=l69 lab=vcas}
C {lab_pin.sym} 860 1610 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 820 1580 0 0 {name=l71 lab=vcas}
C {lab_pin.sym} 860 1580 0 1 {name=l72 lab=vss}
T {KV: narrow and long, puts vcas about 0.13 V over vbd} 800 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1580 0 0 {name=CBD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1550 0 0 {name=l73 lab=vbd}
C {lab_pin.sym} 1260 1610 0 0 {name=l74 lab=vss}
T {CBD: about 220 fF, keeps vbd still when the tank common mode jumps} 1220 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1580 0 0 {name=NB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1550 0 1 {name=l75 lab=vpd}
C {lab_pin.sym} 1700 1610 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1660 1580 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1700 1580 0 1 {name=l78 lab=vss}
T {NB: 1/2, 1 uA from the reference} 1640 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=PD W=16 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l80 lab=vpd}
C {lab_pin.sym} -20 1800 0 0 {name=l81 lab=vpd}
C {lab_pin.sym} 20 1800 0 1 {name=l82 lab=vdd}
T {PD: 16 fingers of 1 um} -40 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1800 0 0 {name=PV W=16 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 440 1830 0 1 {name=l84 lab=vcas}
C {lab_pin.sym} 400 1800 0 0 {name=l85 lab=vpd}
C {lab_pin.sym} 440 1800 0 1 {name=l86 lab=vdd}
T {PV: same as PD} 380 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=PR W=23 L=0.5 nf=23 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 860 1830 0 1 {name=l88 lab=vbd}
C {lab_pin.sym} 820 1800 0 0 {name=l89 lab=vpd}
C {lab_pin.sym} 860 1800 0 1 {name=l90 lab=vdd}
T {PR: 23 fingers, replica current} 800 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=PK W=63 L=0.5 nf=63 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 1830 0 1 {name=l92 lab=dpk}
C {lab_pin.sym} 1240 1800 0 0 {name=l93 lab=vpd}
C {lab_pin.sym} 1280 1800 0 1 {name=l94 lab=vdd}
T {PK: 63 fingers, 63/46 of the two detectors at rest, which sets about 30 mV a side at tt} 1220 1845 0 0 0.2 0.2 {}
T {integrator and mode switches} -300 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2180 0 0 {name=SKA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2150 0 1 {name=l95 lab=vd}
C {lab_pin.sym} 20 2210 0 1 {name=l96 lab=dpk}
C {lab_pin.sym} -20 2180 0 0 {name=l97 lab=cal_en}
C {lab_pin.sym} 20 2180 0 1 {name=l98 lab=vss}
T {SKA: minimum} -40 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2180 0 0 {name=SKB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2150 0 1 {name=l99 lab=dpk}
C {lab_pin.sym} 440 2210 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 400 2180 0 0 {name=l101 lab=calb}
C {lab_pin.sym} 440 2180 0 1 {name=l102 lab=vss}
T {SKB: minimum} 380 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2180 0 0 {name=SDA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2150 0 1 {name=l103 lab=vd}
C {lab_pin.sym} 860 2210 0 1 {name=l104 lab=ddet}
C {lab_pin.sym} 820 2180 0 0 {name=l105 lab=cal_en}
C {lab_pin.sym} 860 2180 0 1 {name=l106 lab=vss}
T {SDA: minimum} 800 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2180 0 0 {name=SDB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2150 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 2210 0 1 {name=l108 lab=ddet}
C {lab_pin.sym} 1240 2180 0 0 {name=l109 lab=cal_en}
C {lab_pin.sym} 1280 2180 0 1 {name=l110 lab=vdd}
T {SDB: minimum} 1220 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2180 0 0 {name=SF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2150 0 1 {name=l111 lab=vd}
C {lab_pin.sym} 1700 2210 0 1 {name=l112 lab=vdf}
C {lab_pin.sym} 1660 2180 0 0 {name=l113 lab=calb}
C {lab_pin.sym} 1700 2180 0 1 {name=l114 lab=vss}
T {SF: minimum} 1640 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CK model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l115 lab=calbb}
C {lab_pin.sym} 0 2430 0 0 {name=l116 lab=vd}
T {CK: about 55 fF, lifts vd by about 0.3 V at enable against CI} -40 2445 0 0 0.2 0.2 {}
T {filter-mode gate level for MV and MW} -300 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2780 0 0 {name=NF W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2750 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 2810 0 1 {name=l118 lab=tr}
C {lab_pin.sym} -20 2780 0 0 {name=l119 lab=vbcg}
C {lab_pin.sym} 20 2780 0 1 {name=l120 lab=vss}
T {NF: 0.5/0.5 at 2 uA, about the density of M1 in the gyrator, so tr sits near the tank} -40 2825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2780 0 0 {name=RSH W=0.35 L=135 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2750 0 0 {name=l121 lab=tr}
C {lab_pin.sym} 420 2810 0 0 {name=l122 lab=vdf}
C {lab_pin.sym} 400 2780 0 0 {name=l123 lab=vss}
T {RSH: 125 kohm, 0.25 V below the tank at 2 uA} 380 2825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2780 0 0 {name=NS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2750 0 1 {name=l124 lab=vdf}
C {lab_pin.sym} 860 2810 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 820 2780 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 860 2780 0 1 {name=l127 lab=vss}
T {NS: 2/2, 2 uA} 800 2825 0 0 0.2 0.2 {}
T {enable} -300 3080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3160 0 0 {name=MI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3130 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 3190 0 1 {name=l129 lab=calb}
C {lab_pin.sym} -20 3160 0 0 {name=l130 lab=cal_en}
C {lab_pin.sym} 20 3160 0 1 {name=l131 lab=vdd}
T {MI: minimum} -40 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3160 0 0 {name=MJ W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3130 0 1 {name=l132 lab=calb}
C {lab_pin.sym} 440 3190 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 400 3160 0 0 {name=l134 lab=cal_en}
C {lab_pin.sym} 440 3160 0 1 {name=l135 lab=vss}
T {MJ: minimum} 380 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3160 0 0 {name=MK W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3130 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 860 3190 0 1 {name=l137 lab=calbb}
C {lab_pin.sym} 820 3160 0 0 {name=l138 lab=calb}
C {lab_pin.sym} 860 3160 0 1 {name=l139 lab=vdd}
T {MK: minimum} 800 3205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3160 0 0 {name=ML W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3130 0 1 {name=l140 lab=calbb}
C {lab_pin.sym} 1280 3190 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1240 3160 0 0 {name=l142 lab=calb}
C {lab_pin.sym} 1280 3160 0 1 {name=l143 lab=vss}
T {ML: minimum} 1220 3205 0 0 0.2 0.2 {}
T {detector preamp} -300 3460 0 0 0.3 0.3 {}
T {The detectors see the tank through a preamp, so their offset counts less against the swing by the square of its gain. It stays on in filter mode, so the tank sees the same load in both modes.} -300 3420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3540 0 0 {name=CAP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3510 0 0 {name=l201 lab=tankp}
C {lab_pin.sym} 0 3570 0 0 {name=l202 lab=gap}
T {CAP: about 140 fF, the pair gate sees 93 % of the tank} -40 3585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3540 0 0 {name=CAN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3510 0 0 {name=l203 lab=tankn}
C {lab_pin.sym} 420 3570 0 0 {name=l204 lab=gan}
T {CAN: same as CAP} 380 3585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 3540 0 0 {name=RAP W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3510 0 0 {name=l205 lab=vbcg}
C {lab_pin.sym} 840 3570 0 0 {name=l206 lab=gap}
C {lab_pin.sym} 820 3540 0 0 {name=l207 lab=vss}
T {RAP: 50 kohm to vbcg, so the tail sits near the tank level} 800 3585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 3540 0 0 {name=RAN W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3510 0 0 {name=l208 lab=vbcg}
C {lab_pin.sym} 1260 3570 0 0 {name=l209 lab=gan}
C {lab_pin.sym} 1240 3540 0 0 {name=l210 lab=vss}
T {RAN: same as RAP} 1220 3585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3540 0 0 {name=AP W=9 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 3510 0 1 {name=l211 lab=can}
C {lab_pin.sym} 1700 3570 0 1 {name=l212 lab=sa}
C {lab_pin.sym} 1660 3540 0 0 {name=l213 lab=gap}
C {lab_pin.sym} 1700 3540 0 1 {name=l214 lab=vss}
T {AP: 9/0.15, moderate inversion at about 37 uA (tt) for gm with little gate load} 1640 3585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3760 0 0 {name=AN W=9 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3730 0 1 {name=l215 lab=cap}
C {lab_pin.sym} 20 3790 0 1 {name=l216 lab=sa}
C {lab_pin.sym} -20 3760 0 0 {name=l217 lab=gan}
C {lab_pin.sym} 20 3760 0 1 {name=l218 lab=vss}
T {AN: same as AP} -40 3805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 3760 0 0 {name=RT W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3730 0 0 {name=l300 lab=sa}
C {lab_pin.sym} 420 3790 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 400 3760 0 0 {name=l302 lab=vss}
T {RT: same as RLP, so the preamp gain does not follow the resistor corner} 380 3805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 3760 0 0 {name=RLP W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3730 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 840 3790 0 0 {name=l224 lab=oap}
C {lab_pin.sym} 820 3760 0 0 {name=l225 lab=vss}
T {RLP: 6 kohm, output pole near 1 GHz; 1.41 um is a width the kit draws} 800 3805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 3760 0 0 {name=RLN W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3730 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1260 3790 0 0 {name=l227 lab=oan}
C {lab_pin.sym} 1240 3760 0 0 {name=l228 lab=vss}
T {RLN: same as RLP} 1220 3805 0 0 0.2 0.2 {}
T {loop zero} -300 3980 0 0 0.3 0.3 {}
T {RZ and CI put a zero in the amplitude loop, and CI holds vd when src jumps at a DAC step.} -300 3940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 4060 0 0 {name=RZ W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4030 0 0 {name=l229 lab=vd}
C {lab_pin.sym} 0 4090 0 0 {name=l230 lab=vz}
C {lab_pin.sym} -20 4060 0 0 {name=l231 lab=vss}
T {RZ: about 110 kohm, damps the amplitude loop} -40 4105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4060 0 0 {name=CI model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 4030 0 0 {name=l232 lab=vz}
C {lab_pin.sym} 420 4090 0 0 {name=l233 lab=vss}
T {CI: about 220 fF, well above the steering gate load} 380 4105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4300 0 0 {name=ACP W=18 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 4270 0 1 {name=l310 lab=oan}
C {lab_pin.sym} 1700 4330 0 1 {name=l311 lab=can}
T {ACP: gate on vdd, so the pair Cgd sees no Miller gain and the tank no loss; twice AP, so its low Vgs leaves AP 150 mV at ss_hot} 1640 4345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 4300 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 1700 4300 0 1 {name=l313 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4300 0 0 {name=ACN W=18 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 4270 0 1 {name=l314 lab=oap}
C {lab_pin.sym} 1280 4330 0 1 {name=l315 lab=cap}
T {ACN: same as ACP} 1220 4345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 4300 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 1280 4300 0 1 {name=l317 lab=vss}
