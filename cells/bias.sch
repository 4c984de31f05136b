v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier current reference and vcmref divider} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {ipin.sym} -300 40 0 0 {name=p2 lab=zq[5:0]}
C {opin.sym} -300 80 0 0 {name=p3 lab=ibias[1:0]}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcmref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {enable} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=en}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 480 320 0 1 {name=l10 lab=en}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {holds the pmos mirror off while disabled} 560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 480 480 0 1 {name=l14 lab=enb}
C {lab_pin.sym} 520 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vss}
T {holds the nmos mirror and outputs off while disabled} 560 460 0 0 0.25 0.25 {layer=8}
T {beta multiplier} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 W=16 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=pgate}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {wide for a low Vsg, so MN4 keeps its Vds at 1.71 V, long for little Vds error against MP4} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MP4 W=16 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 980 160 0 1 {name=l22 lab=pgate}
C {lab_pin.sym} 1020 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=vdd}
T {1:1 with MP3} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 290 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 980 320 0 1 {name=l26 lab=ngate}
C {lab_pin.sym} 1020 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l28 lab=vss}
T {unit device, 25 uA at about 0.2 V of vdsat, so the outputs keep saturation at the 0.45 V drv input} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MN4 W=8 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 450 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 980 480 0 1 {name=l30 lab=ngate}
C {lab_pin.sym} 1020 510 0 0 {name=l31 lab=source}
C {lab_pin.sym} 1020 480 0 0 {name=l32 lab=vss}
T {four units, so I R is about half the unit overdrive} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 640 0 0 {name=R1 L=14.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 610 0 0 {name=l33 lab=source}
C {lab_pin.sym} 1000 670 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l35 lab=vss}
T {about 3.7 kohm for 25 uA} 1060 620 0 0 0.25 0.25 {layer=8}
T {start-up} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 1480 0 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 1520 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l39 lab=vdd}
T {weak pull-up, about 1 uA, loses to MN6 once the core runs} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MN5 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 130 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 1480 160 0 1 {name=l41 lab=kick}
C {lab_pin.sym} 1520 190 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l43 lab=vss}
T {pulls the pmos mirror on from the zero-current state} 1560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MN6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 290 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 1480 320 0 1 {name=l45 lab=ngate}
C {lab_pin.sym} 1520 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l47 lab=vss}
T {ends the kick once ngate passes threshold} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MN7 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 450 0 0 {name=l48 lab=kick}
C {lab_pin.sym} 1480 480 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 1520 510 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l51 lab=vss}
T {no kick while disabled} 1560 460 0 0 0.25 0.25 {layer=8}
T {outputs} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN8 W=8 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l52 lab=ibias[0]}
C {lab_pin.sym} 1980 0 0 1 {name=l53 lab=ngate}
C {lab_pin.sym} 2020 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l55 lab=vss}
T {four units of MN3, 100 uA to drv} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MN9 W=8 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 0 {name=l56 lab=ibias[1]}
C {lab_pin.sym} 1980 160 0 1 {name=l57 lab=ngate}
C {lab_pin.sym} 2020 190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l59 lab=vss}
T {four units of MN3, 100 uA to prebias} 2060 140 0 0 0.25 0.25 {layer=8}
T {vcmref divider} 2440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 0 0 0 {name=R2 L=85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2500 30 0 0 {name=l61 lab=vcmref}
C {lab_pin.sym} 2480 0 0 1 {name=l62 lab=vss}
T {about 20 kohm, 10 kohm source for vcmref at 45 uA} 2560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 160 0 0 {name=R3 L=85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 130 0 0 {name=l63 lab=vcmref}
C {lab_pin.sym} 2500 190 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2480 160 0 1 {name=l65 lab=vss}
T {equal to R2} 2560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 320 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 290 0 0 {name=l66 lab=vcmref}
C {lab_pin.sym} 2500 350 0 0 {name=l67 lab=vss}
T {about 1.8 pF, 18 ns with the divider} 2560 300 0 0 0.25 0.25 {layer=8}
T {zq[5:0] not connected: the ZQ-trimmed V-to-I comes with the bandgap} 2940 -90 0 0 0.4 0.4 {}
