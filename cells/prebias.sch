v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prebias: VGL and VGH rails of the pre-drivers} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 40 0 0 {name=p7 lab=vcmref}
C {opin.sym} -300 80 0 0 {name=p2 lab=vgl}
C {opin.sym} -300 120 0 0 {name=p3 lab=vgh}
C {ipin.sym} -300 160 0 0 {name=p4 lab=en}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
T {bias input and enable} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPD W=16 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {diode for the 100 uA from bias, 25 uA per unit} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=en}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vdd}
T {en low lifts the mirror gates to vdd} 560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 480 320 0 1 {name=l10 lab=en}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 480 480 0 1 {name=l14 lab=en}
C {lab_pin.sym} 520 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MNG W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 610 0 0 {name=l17 lab=rgnd}
C {lab_pin.sym} 480 640 0 1 {name=l18 lab=en}
C {lab_pin.sym} 520 670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 640 0 0 {name=l20 lab=vss}
T {opens every divider when en is low} 560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MPB W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 830 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 480 800 0 1 {name=l22 lab=ibias}
C {lab_pin.sym} 520 770 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l24 lab=vdd}
T {one unit, 25 uA} 560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MND W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 930 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 480 960 0 1 {name=l26 lab=nbias}
C {lab_pin.sym} 520 990 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 960 0 0 {name=l28 lab=vss}
T {25 uA per unit} 560 940 0 0 0.25 0.25 {layer=8}
T {switch replica} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPT W=16 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=ptail}
C {lab_pin.sym} 980 0 0 1 {name=l30 lab=ibias}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
T {PMOS tail, five units} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPS W=11 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 0 {name=l33 lab=padhi}
C {lab_pin.sym} 980 160 0 1 {name=l34 lab=vgl}
C {lab_pin.sym} 1020 130 0 0 {name=l35 lab=ptail}
C {lab_pin.sym} 1020 160 0 0 {name=l36 lab=vdd}
T {one finger of the PMOS switch at 88 um/mA} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 320 0 0 {name=RPH L=2.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 290 0 0 {name=l37 lab=padhi}
C {lab_pin.sym} 1000 350 0 0 {name=l38 lab=cm}
C {lab_pin.sym} 980 320 0 1 {name=l39 lab=vss}
T {outer pad level, 0.22 V above the common mode} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 480 0 0 {name=RPL L=2.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 450 0 0 {name=l40 lab=cm}
C {lab_pin.sym} 1000 510 0 0 {name=l41 lab=padlo}
C {lab_pin.sym} 980 480 0 1 {name=l42 lab=vss}
T {outer pad level, 0.22 V below the common mode} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 610 0 0 {name=l43 lab=padlo}
C {lab_pin.sym} 980 640 0 1 {name=l44 lab=vgh}
C {lab_pin.sym} 1020 670 0 0 {name=l45 lab=ntail}
C {lab_pin.sym} 1020 640 0 0 {name=l46 lab=vss}
T {one finger of the NMOS switch at 16 um/mA} 1060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNT W=4 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 0 {name=l47 lab=ntail}
C {lab_pin.sym} 980 800 0 1 {name=l48 lab=ntgate}
C {lab_pin.sym} 1020 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l50 lab=vss}
T {NMOS tail, five units, its gate set by the common-mode loop} 1060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 960 0 0 {name=RCH L=9.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 930 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1000 990 0 0 {name=l52 lab=cm}
C {lab_pin.sym} 980 960 0 1 {name=l53 lab=vss}
T {common mode divider, about 10 kohm each, trimmed to vcmref by the loop} 1060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1120 0 0 {name=RCL L=8.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l54 lab=cm}
C {lab_pin.sym} 1000 1150 0 0 {name=l55 lab=rgnd}
C {lab_pin.sym} 980 1120 0 1 {name=l56 lab=vss}
T {tail node targets} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=RA1 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l58 lab=pref}
C {lab_pin.sym} 1480 0 0 1 {name=l59 lab=vss}
T {pref = vdd - 0.40 (vdd - padhi)} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 160 0 0 {name=RA2 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 130 0 0 {name=l60 lab=pref}
C {lab_pin.sym} 1500 190 0 0 {name=l61 lab=padhi}
C {lab_pin.sym} 1480 160 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 320 0 0 {name=RB1 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 290 0 0 {name=l63 lab=padlo}
C {lab_pin.sym} 1500 350 0 0 {name=l64 lab=nref}
C {lab_pin.sym} 1480 320 0 1 {name=l65 lab=vss}
T {nref = 0.4 padlo} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 480 0 0 {name=RB2 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 450 0 0 {name=l66 lab=nref}
C {lab_pin.sym} 1500 510 0 0 {name=l67 lab=rgnd}
C {lab_pin.sym} 1480 480 0 1 {name=l68 lab=vss}
T {VGL error amplifier} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNLA W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l69 lab=lmir}
C {lab_pin.sym} 1980 0 0 1 {name=l70 lab=pref}
C {lab_pin.sym} 2020 30 0 0 {name=l71 lab=ltail}
C {lab_pin.sym} 2020 0 0 0 {name=l72 lab=vss}
T {input pair, 12.5 uA a side} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNLB W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 0 {name=l73 lab=vbl}
C {lab_pin.sym} 1980 160 0 1 {name=l74 lab=ptail}
C {lab_pin.sym} 2020 190 0 0 {name=l75 lab=ltail}
C {lab_pin.sym} 2020 160 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=MPLA W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 350 0 0 {name=l77 lab=lmir}
C {lab_pin.sym} 1980 320 0 1 {name=l78 lab=lmir}
C {lab_pin.sym} 2020 290 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l80 lab=vdd}
T {low threshold leaves the input pair room} 2060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 480 0 0 {name=MPLB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 510 0 0 {name=l81 lab=vbl}
C {lab_pin.sym} 1980 480 0 1 {name=l82 lab=lmir}
C {lab_pin.sym} 2020 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=MNLT W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 610 0 0 {name=l85 lab=ltail}
C {lab_pin.sym} 1980 640 0 1 {name=l86 lab=nbias}
C {lab_pin.sym} 2020 670 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l88 lab=vss}
T {one unit} 2060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNLC W=10 L=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 770 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1980 800 0 1 {name=l90 lab=vbl}
C {lab_pin.sym} 2020 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l92 lab=vss}
T {dominant pole of the replica loop, about 0.8 pF} 2060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MPLX W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 990 0 0 {name=l93 lab=lmir}
C {lab_pin.sym} 1980 960 0 1 {name=l94 lab=en}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 960 0 0 {name=l96 lab=vdd}
T {loads off while disabled} 2060 940 0 0 0.25 0.25 {layer=8}
T {VGH error amplifier} 2440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPHA W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 30 0 0 {name=l97 lab=hmir}
C {lab_pin.sym} 2480 0 0 1 {name=l98 lab=nref}
C {lab_pin.sym} 2520 -30 0 0 {name=l99 lab=htail}
C {lab_pin.sym} 2520 0 0 0 {name=l100 lab=vdd}
T {input pair, 12.5 uA a side} 2560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 160 0 0 {name=MPHB W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 190 0 0 {name=l101 lab=vbh}
C {lab_pin.sym} 2480 160 0 1 {name=l102 lab=ntail}
C {lab_pin.sym} 2520 130 0 0 {name=l103 lab=htail}
C {lab_pin.sym} 2520 160 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MNHA W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 290 0 0 {name=l105 lab=hmir}
C {lab_pin.sym} 2480 320 0 1 {name=l106 lab=hmir}
C {lab_pin.sym} 2520 350 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2520 320 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MNHB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 450 0 0 {name=l109 lab=vbh}
C {lab_pin.sym} 2480 480 0 1 {name=l110 lab=hmir}
C {lab_pin.sym} 2520 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2520 480 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=MPHT W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 670 0 0 {name=l113 lab=htail}
C {lab_pin.sym} 2480 640 0 1 {name=l114 lab=ibias}
C {lab_pin.sym} 2520 610 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2520 640 0 0 {name=l116 lab=vdd}
T {one unit} 2560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MPHC W=10 L=5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 830 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2480 800 0 1 {name=l118 lab=vbh}
C {lab_pin.sym} 2520 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l120 lab=vdd}
T {dominant pole of the replica loop, about 0.8 pF} 2560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 960 0 0 {name=MPHX W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 990 0 0 {name=l121 lab=vbh}
C {lab_pin.sym} 2480 960 0 1 {name=l122 lab=en}
C {lab_pin.sym} 2520 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2520 960 0 0 {name=l124 lab=vdd}
T {holds the follower off while disabled} 2560 940 0 0 0.25 0.25 {layer=8}
T {VGL regulator} 2940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNF W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -30 0 0 {name=l125 lab=xl}
C {lab_pin.sym} 2980 0 0 1 {name=l126 lab=vbl}
C {lab_pin.sym} 3020 30 0 0 {name=l127 lab=vgl}
C {lab_pin.sym} 3020 0 0 0 {name=l128 lab=vss}
T {common-gate sense of the flipped follower, about 0.45 mA} 3060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MPXS W=20 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 190 0 0 {name=l129 lab=xlsupply}
C {lab_pin.sym} 2980 160 0 1 {name=l130 lab=enb}
C {lab_pin.sym} 3020 130 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3020 160 0 0 {name=l132 lab=vdd}
T {opens the sense branch while disabled, about 60 ohm} 3060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 320 0 0 {name=RXL L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 290 0 0 {name=l133 lab=xlsupply}
C {lab_pin.sym} 3000 350 0 0 {name=l134 lab=xl}
C {lab_pin.sym} 2980 320 0 1 {name=l135 lab=vss}
T {about 2.3 kohm, keeps the inner pole above the loop crossover} 3060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MNR W=160 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 450 0 0 {name=l136 lab=vgl}
C {lab_pin.sym} 2980 480 0 1 {name=l137 lab=xg}
C {lab_pin.sym} 3020 510 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l139 lab=vss}
T {shunt, sinks the falling gate charge; its gate sits 0.25 V below xl} 3060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MPC W=10 L=2 nf=1 mult=900 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 670 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 2980 640 0 1 {name=l141 lab=vgl}
C {lab_pin.sym} 3020 610 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 3020 640 0 0 {name=l143 lab=vdd}
T {decoupling, about 150 pF} 3060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l144 lab=vgl}
C {lab_pin.sym} 3000 830 0 0 {name=l145 lab=vss}
T {decoupling over the MOS capacitor, about 36 pF} 3060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 960 0 0 {name=RLS L=9.78 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 930 0 0 {name=l191 lab=xl}
C {lab_pin.sym} 3000 990 0 0 {name=l192 lab=xg}
C {lab_pin.sym} 2980 960 0 1 {name=l193 lab=vss}
T {about 10 kohm, with MNLS a 0.25 V level shift. Without it MNF runs out of drain voltage at ff, 125 C and 1.71 V, where the shunt needs only 0.58 V of gate and VGL must reach 0.65 V.} 3060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MNLS W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1090 0 0 {name=l194 lab=xg}
C {lab_pin.sym} 2980 1120 0 1 {name=l195 lab=nbias}
C {lab_pin.sym} 3020 1150 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 3020 1120 0 0 {name=l197 lab=vss}
T {25 uA through RLS, off with nbias while disabled} 3060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1280 0 0 {name=CLS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1250 0 0 {name=l198 lab=xl}
C {lab_pin.sym} 3000 1310 0 0 {name=l199 lab=xg}
T {about 2 pF across RLS, so the shunt gate follows xl at the edges} 3060 1260 0 0 0.25 0.25 {layer=8}
T {VGH regulator} 3440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPF W=120 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 30 0 0 {name=l146 lab=xh}
C {lab_pin.sym} 3480 0 0 1 {name=l147 lab=vbh}
C {lab_pin.sym} 3520 -30 0 0 {name=l148 lab=vgh}
C {lab_pin.sym} 3520 0 0 0 {name=l149 lab=vgh}
T {common-gate sense of the flipped follower, own well} 3560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 160 0 0 {name=RXH L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 130 0 0 {name=l150 lab=xh}
C {lab_pin.sym} 3500 190 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3480 160 0 1 {name=l152 lab=vss}
T {about 2.3 kohm, keeps the inner pole above the loop crossover} 3560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 320 0 0 {name=MPR W=480 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 350 0 0 {name=l153 lab=vgh}
C {lab_pin.sym} 3480 320 0 1 {name=l154 lab=xh}
C {lab_pin.sym} 3520 290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3520 320 0 0 {name=l156 lab=vdd}
T {shunt, sources the rising gate charge} 3560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MNC W=10 L=2 nf=1 mult=900 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3480 480 0 1 {name=l158 lab=vgh}
C {lab_pin.sym} 3520 510 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3520 480 0 0 {name=l160 lab=vss}
T {decoupling, about 150 pF} 3560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 640 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 3500 610 0 0 {name=l161 lab=vgh}
C {lab_pin.sym} 3500 670 0 0 {name=l162 lab=vss}
T {decoupling over the MOS capacitor, about 36 pF} 3560 620 0 0 0.25 0.25 {layer=8}
T {replica common mode} 3940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MNCA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 -30 0 0 {name=l163 lab=cmir}
C {lab_pin.sym} 3980 0 0 1 {name=l164 lab=cm}
C {lab_pin.sym} 4020 30 0 0 {name=l165 lab=cmtail}
C {lab_pin.sym} 4020 0 0 0 {name=l166 lab=vss}
T {input pair, 12.5 uA a side} 4060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MNCB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 130 0 0 {name=l167 lab=ntgate}
C {lab_pin.sym} 3980 160 0 1 {name=l168 lab=vcmref}
C {lab_pin.sym} 4020 190 0 0 {name=l169 lab=cmtail}
C {lab_pin.sym} 4020 160 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 320 0 0 {name=MPCA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 290 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3980 320 0 1 {name=l172 lab=cmir}
C {lab_pin.sym} 4020 350 0 0 {name=l173 lab=cmir}
C {lab_pin.sym} 4020 320 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 480 0 0 {name=MPCB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 450 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3980 480 0 1 {name=l176 lab=cmir}
C {lab_pin.sym} 4020 510 0 0 {name=l177 lab=ntgate}
C {lab_pin.sym} 4020 480 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=MNCT W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 610 0 0 {name=l179 lab=cmtail}
C {lab_pin.sym} 3980 640 0 1 {name=l180 lab=nbias}
C {lab_pin.sym} 4020 670 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 4020 640 0 0 {name=l182 lab=vss}
T {one unit} 4060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MNCC W=10 L=5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 770 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3980 800 0 1 {name=l184 lab=ntgate}
C {lab_pin.sym} 4020 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l186 lab=vss}
T {about 8 pF, dominant pole well below the cm node pole} 4060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 960 0 0 {name=MNCX W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 930 0 0 {name=l187 lab=ntgate}
C {lab_pin.sym} 3980 960 0 1 {name=l188 lab=enb}
C {lab_pin.sym} 4020 990 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 4020 960 0 0 {name=l190 lab=vss}
T {holds the replica tail off while disabled} 4060 940 0 0 0.25 0.25 {layer=8}
