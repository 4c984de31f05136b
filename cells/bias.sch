v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bandgap, 0.9 V vcmref and ZQ-trimmed V-to-I} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {ipin.sym} -300 40 0 0 {name=p2 lab=zq[5:0]}
C {opin.sym} -300 80 0 0 {name=p3 lab=ibias[1:0]}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcmref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {enable} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=en}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MP2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 480 320 0 1 {name=l10 lab=en}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {core mirror off; long, because its leakage at 125 C offsets the amplifier} 560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=MP3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 510 0 0 {name=l13 lab=pgx}
C {lab_pin.sym} 480 480 0 1 {name=l14 lab=en}
C {lab_pin.sym} 520 450 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vdd}
T {V-to-I source off} 560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 610 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 480 640 0 1 {name=l18 lab=enb}
C {lab_pin.sym} 520 670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 640 0 0 {name=l20 lab=vss}
T {output sinks off} 560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 770 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 480 800 0 1 {name=l22 lab=enb}
C {lab_pin.sym} 520 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l24 lab=vss}
T {amplifier tails off} 560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 960 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 990 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 480 960 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 520 930 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 960 0 0 {name=l28 lab=vdd}
T {opens the amplifier bias resistor} 560 940 0 0 0.25 0.25 {layer=8}
T {bandgap core} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC1 W=32 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=na}
C {lab_pin.sym} 980 0 0 1 {name=l30 lab=pg}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
T {10 uA, the density of the amplifier loads, so pg sits at their level} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPC2 W=32 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 980 160 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 1020 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l36 lab=vdd}
T {equal to MPC1} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPC3 W=32 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 350 0 0 {name=l37 lab=vtop}
C {lab_pin.sym} 980 320 0 1 {name=l38 lab=pg}
C {lab_pin.sym} 1020 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l40 lab=vdd}
T {20 uA into the output string} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 480 0 0 {name=RAA L=50.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 450 0 0 {name=l41 lab=na}
C {lab_pin.sym} 1000 510 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 980 480 0 1 {name=l43 lab=vss}
T {about 12 kohm, lifts the amplifier inputs 0.12 V above the emitters} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 640 0 0 {name=RAB L=50.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 610 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1000 670 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 980 640 0 1 {name=l46 lab=vss}
T {equal to RAA} 1060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 800 0 0 {name=R2A L=516 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l47 lab=xa}
C {lab_pin.sym} 1000 830 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l49 lab=vss}
T {about 120 kohm, the VEB/R part of the branch current} 1060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 960 0 0 {name=R2B L=516 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 930 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 1000 990 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l52 lab=vss}
T {equal to R2A} 1060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1120 0 0 {name=R1 L=52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l53 lab=xb}
C {lab_pin.sym} 1000 1150 0 0 {name=l54 lab=eb}
C {lab_pin.sym} 980 1120 0 1 {name=l55 lab=vss}
T {about 12.3 kohm for VT ln 8, set for the flattest vcmref from -40 to 125 C} 1060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1280 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l56 lab=xa}
C {lab_pin.sym} 980 1280 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 1310 0 0 {name=l58 lab=vss}
T {unit emitter} 1060 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1440 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l59 lab=eb}
C {lab_pin.sym} 980 1440 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1020 1470 0 0 {name=l61 lab=vss}
T {eight units, the only bipolars with Q1} 1060 1420 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CPG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1000 1630 0 0 {name=l63 lab=pg}
T {about 0.8 pF; with the 8 pF of the mirror gates it sets the dominant pole of the core loop} 1060 1580 0 0 0.25 0.25 {layer=8}
T {core amplifier} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MA0P W=24 L=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l64 lab=d0}
C {lab_pin.sym} 1480 0 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 1520 30 0 0 {name=l66 lab=t0}
C {lab_pin.sym} 1520 0 0 0 {name=l67 lab=vss}
T {non-inverting input; low threshold, the inputs sit near 0.67 V at 125 C. Large, because each mV of offset moves vcmref by about 7 mV.} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 160 0 0 {name=MA0N W=24 L=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 130 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 1480 160 0 1 {name=l69 lab=na}
C {lab_pin.sym} 1520 190 0 0 {name=l70 lab=t0}
C {lab_pin.sym} 1520 160 0 0 {name=l71 lab=vss}
T {inverting input} 1560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MA0D W=32 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 350 0 0 {name=l72 lab=d0}
C {lab_pin.sym} 1480 320 0 1 {name=l73 lab=d0}
C {lab_pin.sym} 1520 290 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l75 lab=vdd}
T {load, 5 uA, one MPC1 unit, so pg sits at its level; as large as the pair for the same reason} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MA0O W=32 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 510 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 1480 480 0 1 {name=l77 lab=d0}
C {lab_pin.sym} 1520 450 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l79 lab=vdd}
T {equal to MA0D} 1560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MA0T W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 610 0 0 {name=l80 lab=t0}
C {lab_pin.sym} 1480 640 0 1 {name=l81 lab=nbias}
C {lab_pin.sym} 1520 670 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1520 640 0 0 {name=l83 lab=vss}
T {tail, 10 uA copy of MNB} 1560 620 0 0 0.25 0.25 {layer=8}
T {amplifier bias and start-up} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=RB L=248 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l84 lab=rb}
C {lab_pin.sym} 2000 30 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 1980 0 0 1 {name=l86 lab=vss}
T {about 115 kohm, 10 uA from the supply. Taking the tails from the core mirror instead latches every amplifier with its outputs low.} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNB W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 0 {name=l87 lab=nbias}
C {lab_pin.sym} 1980 160 0 1 {name=l88 lab=nbias}
C {lab_pin.sym} 2020 190 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l90 lab=vss}
T {diode of the three amplifier tails} 2060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPK W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 350 0 0 {name=l91 lab=kick}
C {lab_pin.sym} 1980 320 0 1 {name=l92 lab=enb}
C {lab_pin.sym} 2020 290 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l94 lab=vdd}
T {weak pull-up, about 1 uA, loses to MNK once vref passes threshold} 2060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNK W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 450 0 0 {name=l95 lab=kick}
C {lab_pin.sym} 1980 480 0 1 {name=l96 lab=vref}
C {lab_pin.sym} 2020 510 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l98 lab=vss}
T {ends the kick} 2060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=MNKD W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 610 0 0 {name=l99 lab=kick}
C {lab_pin.sym} 1980 640 0 1 {name=l100 lab=enb}
C {lab_pin.sym} 2020 670 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l102 lab=vss}
T {no kick while disabled} 2060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNS W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 770 0 0 {name=l103 lab=pg}
C {lab_pin.sym} 1980 800 0 1 {name=l104 lab=kick}
C {lab_pin.sym} 2020 830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l106 lab=vss}
T {pulls the core mirror on from zero current, past the point where the emitters conduct} 2060 780 0 0 0.25 0.25 {layer=8}
T {vref string and vcmref} 2440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 0 0 0 {name=RTAP L=32.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l107 lab=vtop}
C {lab_pin.sym} 2500 30 0 0 {name=l108 lab=vref}
C {lab_pin.sym} 2480 0 0 1 {name=l109 lab=vss}
T {about 7.7 kohm, vtop 0.16 V above vref} 2560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 160 0 0 {name=RBOT L=185.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 130 0 0 {name=l110 lab=vref}
C {lab_pin.sym} 2500 190 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2480 160 0 1 {name=l112 lab=vss}
T {about 44 kohm for 0.9 V at 20 uA. Driving vcmref straight from here, drv's idle leakage into the keeper (about 1.3 uA at ss and 125 C) lifted it by 56 mV, so vcmref is buffered.} 2560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 320 0 0 {name=CVCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 290 0 0 {name=l113 lab=vcmref}
C {lab_pin.sym} 2500 350 0 0 {name=l114 lab=vss}
T {about 5 pF on the buffered output against kickback from the loads} 2560 300 0 0 0.25 0.25 {layer=8}
C {capa.sym} 2500 480 0 0 {name=Cwvcm m=1 value=80f device="wire estimate"}
C {lab_pin.sym} 2500 450 0 0 {name=l115 lab=vcmref}
C {lab_pin.sym} 2500 510 0 0 {name=l116 lab=vss}
T {400 um of met2 at 0.2 fF/um to drv, prebias and the sensor} 2560 460 0 0 0.25 0.25 {layer=8}
T {V-to-I source loop} 2940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MA1P W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -30 0 0 {name=l117 lab=d1}
C {lab_pin.sym} 2980 0 0 1 {name=l118 lab=x}
C {lab_pin.sym} 3020 30 0 0 {name=l119 lab=t1}
C {lab_pin.sym} 3020 0 0 0 {name=l120 lab=vss}
T {non-inverting input, the top of the copy} 3060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MA1N W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 130 0 0 {name=l121 lab=pgx}
C {lab_pin.sym} 2980 160 0 1 {name=l122 lab=vtop}
C {lab_pin.sym} 3020 190 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 3020 160 0 0 {name=l124 lab=vss}
T {inverting input} 3060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MA1D W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 350 0 0 {name=l125 lab=d1}
C {lab_pin.sym} 2980 320 0 1 {name=l126 lab=d1}
C {lab_pin.sym} 3020 290 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3020 320 0 0 {name=l128 lab=vdd}
T {load, 5 uA} 3060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MA1O W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 510 0 0 {name=l129 lab=pgx}
C {lab_pin.sym} 2980 480 0 1 {name=l130 lab=d1}
C {lab_pin.sym} 3020 450 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3020 480 0 0 {name=l132 lab=vdd}
T {equal to MA1D} 3060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=MA1T W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 610 0 0 {name=l133 lab=t1}
C {lab_pin.sym} 2980 640 0 1 {name=l134 lab=nbias}
C {lab_pin.sym} 3020 670 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3020 640 0 0 {name=l136 lab=vss}
T {tail, 10 uA} 3060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPX W=8 L=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 830 0 0 {name=l137 lab=x}
C {lab_pin.sym} 2980 800 0 1 {name=l138 lab=pgx}
C {lab_pin.sym} 3020 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l140 lab=vdd}
T {100 uA at the load density, so pgx balances the amplifier with no offset} 3060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 960 0 0 {name=CPGX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 930 0 0 {name=l141 lab=pgx}
C {lab_pin.sym} 3000 990 0 0 {name=l142 lab=x}
T {about 1.8 pF Miller. Both ends of the copy are driven by current devices, and without it the two loops ring together.} 3060 940 0 0 0.25 0.25 {layer=8}
T {V-to-I sink loop} 3440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MA2P W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 0 {name=l143 lab=d2}
C {lab_pin.sym} 3480 0 0 1 {name=l144 lab=y}
C {lab_pin.sym} 3520 30 0 0 {name=l145 lab=t2}
C {lab_pin.sym} 3520 0 0 0 {name=l146 lab=vss}
T {non-inverting input, the bottom of the copy} 3560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MA2N W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 130 0 0 {name=l147 lab=ngate}
C {lab_pin.sym} 3480 160 0 1 {name=l148 lab=vref}
C {lab_pin.sym} 3520 190 0 0 {name=l149 lab=t2}
C {lab_pin.sym} 3520 160 0 0 {name=l150 lab=vss}
T {inverting input} 3560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 320 0 0 {name=MA2D W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 350 0 0 {name=l151 lab=d2}
C {lab_pin.sym} 3480 320 0 1 {name=l152 lab=d2}
C {lab_pin.sym} 3520 290 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3520 320 0 0 {name=l154 lab=vdd}
T {load, 5 uA} 3560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 480 0 0 {name=MA2O W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 510 0 0 {name=l155 lab=ngate}
C {lab_pin.sym} 3480 480 0 1 {name=l156 lab=d2}
C {lab_pin.sym} 3520 450 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3520 480 0 0 {name=l158 lab=vdd}
T {equal to MA2D} 3560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 640 0 0 {name=MA2T W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 610 0 0 {name=l159 lab=t2}
C {lab_pin.sym} 3480 640 0 1 {name=l160 lab=nbias}
C {lab_pin.sym} 3520 670 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3520 640 0 0 {name=l162 lab=vss}
T {tail, 10 uA} 3560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 800 0 0 {name=MNYC W=8 L=0.5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 770 0 0 {name=l163 lab=y}
C {lab_pin.sym} 3480 800 0 1 {name=l164 lab=vtop}
C {lab_pin.sym} 3520 830 0 0 {name=l165 lab=yc}
C {lab_pin.sym} 3520 800 0 0 {name=l166 lab=vss}
T {cascode from vtop, puts MNY's drain at 0.35 to 0.45 V, inside the 0.25 to 0.81 V that the loads present on ibias} 3560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 960 0 0 {name=MNY W=8 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 930 0 0 {name=l167 lab=yc}
C {lab_pin.sym} 3480 960 0 1 {name=l168 lab=ngate}
C {lab_pin.sym} 3520 990 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3520 960 0 0 {name=l170 lab=vss}
T {carries the copy current, vdsat about 0.1 V} 3560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1120 0 0 {name=CNG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 1090 0 0 {name=l171 lab=ngate}
C {lab_pin.sym} 3500 1150 0 0 {name=l172 lab=y}
T {about 1.8 pF Miller, as CPGX} 3560 1100 0 0 0.25 0.25 {layer=8}
T {outputs} 3940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MNO0 W=8 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 -30 0 0 {name=l173 lab=ibias[0]}
C {lab_pin.sym} 3980 0 0 1 {name=l174 lab=ngate}
C {lab_pin.sym} 4020 30 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l176 lab=vss}
T {1:1 with MNY, 100 uA to drv at the 50 ohm code} 4060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MNO1 W=8 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 130 0 0 {name=l177 lab=ibias[1]}
C {lab_pin.sym} 3980 160 0 1 {name=l178 lab=ngate}
C {lab_pin.sym} 4020 190 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4020 160 0 0 {name=l180 lab=vss}
T {1:1 with MNY, 100 uA to prebias} 4060 140 0 0 0.25 0.25 {layer=8}
C {capa.sym} 4000 320 0 0 {name=Cwout0 m=1 value=60f device="wire estimate"}
C {lab_pin.sym} 4000 290 0 0 {name=l181 lab=ibias[0]}
C {lab_pin.sym} 4000 350 0 0 {name=l182 lab=vss}
T {300 um of met2 at 0.2 fF/um to drv} 4060 300 0 0 0.25 0.25 {layer=8}
C {capa.sym} 4000 480 0 0 {name=Cwout1 m=1 value=60f device="wire estimate"}
C {lab_pin.sym} 4000 450 0 0 {name=l183 lab=ibias[1]}
C {lab_pin.sym} 4000 510 0 0 {name=l184 lab=vss}
T {300 um of met2 at 0.2 fF/um to prebias} 4060 460 0 0 0.25 0.25 {layer=8}
T {termination copy, one drv half at 32 times its resistance} 4440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 4500 0 0 0 {name=RF[7:0] L=3.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -30 0 0 {name=l185 lab=x,f[6:0]}
C {lab_pin.sym} 4500 30 0 0 {name=l186 lab=f[6:0],y}
C {lab_pin.sym} 4480 0 0 1 {name=l187 lab=vss}
T {eight of the 277 ohm units in series for the four in parallel} 4560 -20 0 0 0.25 0.25 {layer=8}
T {Bit b is 32 >> b unit legs in series where drv has 2^b in parallel. The resistors are on top and the switches below, so every switch source sits near y = vref, as drv's sit on the centre tap.} 4500 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 160 0 0 {name=RC0[31:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 130 0 0 {name=l188 lab=x,c0[30:0]}
C {lab_pin.sym} 4500 190 0 0 {name=l189 lab=c0[30:0],z0}
C {lab_pin.sym} 4480 160 0 1 {name=l190 lab=vss}
T {bit 0, the drv unit resistor} 4560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 320 0 0 {name=MC0[31:0] W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 290 0 0 {name=l191 lab=z0,s0[30:0]}
C {lab_pin.sym} 4480 320 0 1 {name=l192 lab=zq[0]}
C {lab_pin.sym} 4520 350 0 0 {name=l193 lab=s0[30:0],y}
C {lab_pin.sym} 4520 320 0 0 {name=l194 lab=y}
T {the drv unit switch, in one isolated p-well on y as drv's sit on the centre tap; a narrower switch has another threshold and misses by 10% at ss and -40 C} 4560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 480 0 0 {name=RC1[15:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 450 0 0 {name=l195 lab=x,c1[14:0]}
C {lab_pin.sym} 4500 510 0 0 {name=l196 lab=c1[14:0],z1}
C {lab_pin.sym} 4480 480 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 640 0 0 {name=MC1[15:0] W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 610 0 0 {name=l198 lab=z1,s1[14:0]}
C {lab_pin.sym} 4480 640 0 1 {name=l199 lab=zq[1]}
C {lab_pin.sym} 4520 670 0 0 {name=l200 lab=s1[14:0],y}
C {lab_pin.sym} 4520 640 0 0 {name=l201 lab=y}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 800 0 0 {name=RC2[7:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 770 0 0 {name=l202 lab=x,c2[6:0]}
C {lab_pin.sym} 4500 830 0 0 {name=l203 lab=c2[6:0],z2}
C {lab_pin.sym} 4480 800 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 960 0 0 {name=MC2[7:0] W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 930 0 0 {name=l205 lab=z2,s2[6:0]}
C {lab_pin.sym} 4480 960 0 1 {name=l206 lab=zq[2]}
C {lab_pin.sym} 4520 990 0 0 {name=l207 lab=s2[6:0],y}
C {lab_pin.sym} 4520 960 0 0 {name=l208 lab=y}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1120 0 0 {name=RC3[3:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 1090 0 0 {name=l209 lab=x,c3[2:0]}
C {lab_pin.sym} 4500 1150 0 0 {name=l210 lab=c3[2:0],z3}
C {lab_pin.sym} 4480 1120 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1280 0 0 {name=MC3[3:0] W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 1250 0 0 {name=l212 lab=z3,s3[2:0]}
C {lab_pin.sym} 4480 1280 0 1 {name=l213 lab=zq[3]}
C {lab_pin.sym} 4520 1310 0 0 {name=l214 lab=s3[2:0],y}
C {lab_pin.sym} 4520 1280 0 0 {name=l215 lab=y}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1440 0 0 {name=RC4[1:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 1410 0 0 {name=l216 lab=x,c4}
C {lab_pin.sym} 4500 1470 0 0 {name=l217 lab=c4,z4}
C {lab_pin.sym} 4480 1440 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1600 0 0 {name=MC4[1:0] W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 1570 0 0 {name=l219 lab=z4,s4}
C {lab_pin.sym} 4480 1600 0 1 {name=l220 lab=zq[4]}
C {lab_pin.sym} 4520 1630 0 0 {name=l221 lab=s4,y}
C {lab_pin.sym} 4520 1600 0 0 {name=l222 lab=y}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 1760 0 0 {name=RC5 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 1730 0 0 {name=l223 lab=x}
C {lab_pin.sym} 4500 1790 0 0 {name=l224 lab=z5}
C {lab_pin.sym} 4480 1760 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1920 0 0 {name=MC5 W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 1890 0 0 {name=l226 lab=z5}
C {lab_pin.sym} 4480 1920 0 1 {name=l227 lab=zq[5]}
C {lab_pin.sym} 4520 1950 0 0 {name=l228 lab=y}
C {lab_pin.sym} 4520 1920 0 0 {name=l229 lab=y}
T {bit 5, one unit leg} 4560 1900 0 0 0.25 0.25 {layer=8}
T {vcmref buffer} 4940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MA3P W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 -30 0 0 {name=l230 lab=d3}
C {lab_pin.sym} 4980 0 0 1 {name=l231 lab=vcmref}
C {lab_pin.sym} 5020 30 0 0 {name=l232 lab=t3}
C {lab_pin.sym} 5020 0 0 0 {name=l233 lab=vss}
T {non-inverting input, the output; 32 um2 against offset. A larger pair slows the recovery from the kick that drv gives vcmref at idle release.} 5060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5000 160 0 0 {name=MA3N W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 130 0 0 {name=l234 lab=vbuf}
C {lab_pin.sym} 4980 160 0 1 {name=l235 lab=vref}
C {lab_pin.sym} 5020 190 0 0 {name=l236 lab=t3}
C {lab_pin.sym} 5020 160 0 0 {name=l237 lab=vss}
T {inverting input} 5060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5000 320 0 0 {name=MA3D W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 350 0 0 {name=l238 lab=d3}
C {lab_pin.sym} 4980 320 0 1 {name=l239 lab=d3}
C {lab_pin.sym} 5020 290 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 5020 320 0 0 {name=l241 lab=vdd}
T {load, 5 uA, as large as the pair} 5060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5000 480 0 0 {name=MA3O W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 510 0 0 {name=l242 lab=vbuf}
C {lab_pin.sym} 4980 480 0 1 {name=l243 lab=d3}
C {lab_pin.sym} 5020 450 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 5020 480 0 0 {name=l245 lab=vdd}
T {equal to MA3D} 5060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5000 640 0 0 {name=MA3T W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 610 0 0 {name=l246 lab=t3}
C {lab_pin.sym} 4980 640 0 1 {name=l247 lab=nbias}
C {lab_pin.sym} 5020 670 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 5020 640 0 0 {name=l249 lab=vss}
T {tail, 10 uA} 5060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5000 800 0 0 {name=MNV W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 770 0 0 {name=l250 lab=vcmref}
C {lab_pin.sym} 4980 800 0 1 {name=l251 lab=vbuf}
C {lab_pin.sym} 5020 830 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 5020 800 0 0 {name=l253 lab=vss}
T {output sink, takes current pushed into vcmref} 5060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5000 960 0 0 {name=MPV W=8 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 990 0 0 {name=l254 lab=vcmref}
C {lab_pin.sym} 4980 960 0 1 {name=l255 lab=pg}
C {lab_pin.sym} 5020 930 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 5020 960 0 0 {name=l257 lab=vdd}
T {20 uA pull-up, the MPC3 ratio at a quarter of its area} 5060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1120 0 0 {name=CCV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 1090 0 0 {name=l258 lab=vbuf}
C {lab_pin.sym} 5000 1150 0 0 {name=l259 lab=vcmref}
T {about 5 pF Miller, keeps the output pole on CVCM well above the crossing} 5060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1280 0 0 {name=MP5 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 1310 0 0 {name=l260 lab=vbuf}
C {lab_pin.sym} 4980 1280 0 1 {name=l261 lab=en}
C {lab_pin.sym} 5020 1250 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 5020 1280 0 0 {name=l263 lab=vdd}
T {holds vcmref low while disabled, so it rises from below at wake instead of overshooting to the supply} 5060 1260 0 0 0.25 0.25 {layer=8}
