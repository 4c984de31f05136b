v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predrv: low-swing switch gate driver} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vgl}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vgh}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {outp inverter} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPp W=176 L=0.15 nf=22 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vgh}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {grown with the 88 um/mA PMOS switches and the drawn gate wiring, 100 ps at ss into the MSB gates with two units} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=MNp W=28 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=inp}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vgl}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
T {fall matched to the rise} 560 140 0 0 0.25 0.25 {layer=8}
T {outn inverter} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPn W=176 L=0.15 nf=22 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vgh}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {grown with the 88 um/mA PMOS switches and the drawn gate wiring, 100 ps at ss into the MSB gates with two units} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=MNn W=28 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 980 160 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 1020 190 0 0 {name=l15 lab=vgl}
C {lab_pin.sym} 1020 160 0 0 {name=l16 lab=vss}
T {fall matched to the rise} 1060 140 0 0 0.25 0.25 {layer=8}
