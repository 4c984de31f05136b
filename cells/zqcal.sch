v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zqcal: termination replica against the bench resistor, with a clocked comparator} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rext}
C {ipin.sym} -300 40 0 0 {name=p2 lab=zq[5:0]}
C {ipin.sym} -300 80 0 0 {name=p3 lab=test_lo}
C {ipin.sym} -300 120 0 0 {name=p4 lab=test_hi}
C {ipin.sym} -300 140 0 0 {name=p10 lab=over}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 200 0 0 {name=p6 lab=en}
C {opin.sym} -300 240 0 0 {name=p7 lab=out}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {enable} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 520 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vss}
T {minimum inverter, drives only the header gate} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=en}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vdd}
T {minimum inverter} 560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MPH W=800 L=0.15 nf=80 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} 480 320 0 1 {name=l10 lab=enb}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {about 5 ohm, 25 mV at 4.5 mA; the ratio does not see the drop, but the switch sources sit at half of vtop and must stay near 0.9 V} 560 300 0 0 0.25 0.25 {layer=8}
T {replica of one termination half at four times its resistance} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=RF_0 L=3.62 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vtop}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=f0}
C {lab_pin.sym} 980 0 0 1 {name=l15 lab=vss}
T {fixed part: 2 x 2 of the half's 277 ohm legs, drawn 3.62 um long rather than 3.6. That takes 15 uS, 0.31 of a zq step, out of the replica, which with its comparator already read 0.17 step light at tt, so each code is now judged at its midpoint with the code below and the search ends at the nearest code. As many devices as the half's four, so the same mismatch} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 160 0 0 {name=RF_1 L=3.62 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 130 0 0 {name=l16 lab=f0}
C {lab_pin.sym} 1000 190 0 0 {name=l17 lab=rext}
C {lab_pin.sym} 980 160 0 1 {name=l18 lab=vss}
T {as RF_0} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 320 0 0 {name=RF_2 L=3.62 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 290 0 0 {name=l19 lab=vtop}
C {lab_pin.sym} 1000 350 0 0 {name=l20 lab=f1}
C {lab_pin.sym} 980 320 0 1 {name=l21 lab=vss}
T {as RF_0} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 480 0 0 {name=RF_3 L=3.62 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 450 0 0 {name=l22 lab=f1}
C {lab_pin.sym} 1000 510 0 0 {name=l23 lab=rext}
C {lab_pin.sym} 980 480 0 1 {name=l24 lab=vss}
T {as RF_0} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 640 0 0 {name=RZ0_0 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 610 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 1000 670 0 0 {name=l26 lab=z0a}
C {lab_pin.sym} 980 640 0 1 {name=l27 lab=vss}
T {bit 0: four of the half's 4725 ohm units in series, a quarter of its one unit} 1060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 800 0 0 {name=RZ0_1 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l28 lab=z0a}
C {lab_pin.sym} 1000 830 0 0 {name=l29 lab=z0b}
C {lab_pin.sym} 980 800 0 1 {name=l30 lab=vss}
T {as RZ0_0} 1060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 960 0 0 {name=RZ0_2 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 930 0 0 {name=l31 lab=z0b}
C {lab_pin.sym} 1000 990 0 0 {name=l32 lab=z0c}
C {lab_pin.sym} 980 960 0 1 {name=l33 lab=vss}
T {as RZ0_0} 1060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1120 0 0 {name=RZ0_3 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l34 lab=z0c}
C {lab_pin.sym} 1000 1150 0 0 {name=l35 lab=z0}
C {lab_pin.sym} 980 1120 0 1 {name=l36 lab=vss}
T {as RZ0_0} 1060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1280 0 0 {name=MZ0 W=1.41 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1250 0 0 {name=l37 lab=z0}
C {lab_pin.sym} 980 1280 0 1 {name=l38 lab=zq[0]}
C {lab_pin.sym} 1020 1310 0 0 {name=l39 lab=rext}
C {lab_pin.sym} 1020 1280 0 0 {name=l40 lab=rext}
T {a quarter of the driver's 5.64 um switch, source near 0.9 V as there, so the switch keeps its tenth of the leg. Body on the source, as the driver's switches in their isolated p-well} 1060 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1440 0 0 {name=RZ1_0 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l41 lab=vtop}
C {lab_pin.sym} 1000 1470 0 0 {name=l42 lab=z1a}
C {lab_pin.sym} 980 1440 0 1 {name=l43 lab=vss}
T {bit 1: two units in series, a quarter of the half's two in parallel} 1060 1420 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1600 0 0 {name=RZ1_1 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l44 lab=z1a}
C {lab_pin.sym} 1000 1630 0 0 {name=l45 lab=z1}
C {lab_pin.sym} 980 1600 0 1 {name=l46 lab=vss}
T {as RZ1_0} 1060 1580 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1760 0 0 {name=MZ1 W=2.82 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1730 0 0 {name=l47 lab=z1}
C {lab_pin.sym} 980 1760 0 1 {name=l48 lab=zq[1]}
C {lab_pin.sym} 1020 1790 0 0 {name=l49 lab=rext}
C {lab_pin.sym} 1020 1760 0 0 {name=l50 lab=rext}
T {a quarter of 11.28 um} 1060 1740 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1920 0 0 {name=RZ2 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1890 0 0 {name=l51 lab=vtop}
C {lab_pin.sym} 1000 1950 0 0 {name=l52 lab=z2}
C {lab_pin.sym} 980 1920 0 1 {name=l53 lab=vss}
T {bit 2: one unit against the half's four} 1060 1900 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2080 0 0 {name=MZ2 W=5.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2050 0 0 {name=l54 lab=z2}
C {lab_pin.sym} 980 2080 0 1 {name=l55 lab=zq[2]}
C {lab_pin.sym} 1020 2110 0 0 {name=l56 lab=rext}
C {lab_pin.sym} 1020 2080 0 0 {name=l57 lab=rext}
T {a quarter of 22.56 um, fingers of 5.64 um as in the driver from here up} 1060 2060 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2240 0 0 {name=RZ3[1:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2210 0 0 {name=l58 lab=vtop}
C {lab_pin.sym} 1000 2270 0 0 {name=l59 lab=z3}
C {lab_pin.sym} 980 2240 0 1 {name=l60 lab=vss}
T {bit 3: two units in parallel against eight} 1060 2220 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2400 0 0 {name=MZ3 W=11.28 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2370 0 0 {name=l61 lab=z3}
C {lab_pin.sym} 980 2400 0 1 {name=l62 lab=zq[3]}
C {lab_pin.sym} 1020 2430 0 0 {name=l63 lab=rext}
C {lab_pin.sym} 1020 2400 0 0 {name=l64 lab=rext}
T {a quarter of 45.12 um} 1060 2380 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2560 0 0 {name=RZ4[3:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2530 0 0 {name=l65 lab=vtop}
C {lab_pin.sym} 1000 2590 0 0 {name=l66 lab=z4}
C {lab_pin.sym} 980 2560 0 1 {name=l67 lab=vss}
T {bit 4: four units in parallel against sixteen} 1060 2540 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2720 0 0 {name=MZ4 W=22.56 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2690 0 0 {name=l68 lab=z4}
C {lab_pin.sym} 980 2720 0 1 {name=l69 lab=zq[4]}
C {lab_pin.sym} 1020 2750 0 0 {name=l70 lab=rext}
C {lab_pin.sym} 1020 2720 0 0 {name=l71 lab=rext}
T {a quarter of 90.24 um} 1060 2700 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2880 0 0 {name=RZ5[7:0] L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2850 0 0 {name=l72 lab=vtop}
C {lab_pin.sym} 1000 2910 0 0 {name=l73 lab=z5}
C {lab_pin.sym} 980 2880 0 1 {name=l74 lab=vss}
T {bit 5: eight units in parallel against thirty-two} 1060 2860 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3040 0 0 {name=MZ5 W=45.12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3010 0 0 {name=l75 lab=z5}
C {lab_pin.sym} 980 3040 0 1 {name=l76 lab=zq[5]}
C {lab_pin.sym} 1020 3070 0 0 {name=l77 lab=rext}
C {lab_pin.sym} 1020 3040 0 0 {name=l78 lab=rext}
T {a quarter of 180.48 um} 1060 3020 0 0 0.25 0.25 {layer=8}
T {test legs} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNTL W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l79 lab=tlb}
C {lab_pin.sym} 1480 0 0 1 {name=l80 lab=test_lo}
C {lab_pin.sym} 1520 30 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l82 lab=vss}
T {minimum inverter} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MPTL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 190 0 0 {name=l83 lab=tlb}
C {lab_pin.sym} 1480 160 0 1 {name=l84 lab=test_lo}
C {lab_pin.sym} 1520 130 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 160 0 0 {name=l86 lab=vdd}
T {minimum inverter} 1560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MPLO W=120 L=0.15 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 350 0 0 {name=l87 lab=lo}
C {lab_pin.sym} 1480 320 0 1 {name=l88 lab=tlb}
C {lab_pin.sym} 1520 290 0 0 {name=l89 lab=vtop}
C {lab_pin.sym} 1520 320 0 0 {name=l90 lab=vdd}
T {a PMOS at full gate drive on the vtop side, about 37 ohm (the kit's PMOS gives about 4.4 kohm um here); an NMOS at the rext end would see under 0.6 V of gate drive once the leg pulls rext up} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 480 0 0 {name=RLO[3:0] L=3.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 450 0 0 {name=l91 lab=lo}
C {lab_pin.sym} 1500 510 0 0 {name=l92 lab=rext}
C {lab_pin.sym} 1480 480 0 1 {name=l93 lab=vss}
T {test_lo: about 110 ohm across the replica, so code 63 reads less than half the termination's end value, and code 0 at ss well under the 200 ohm bench resistor} 1560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 640 0 0 {name=RHI[1:0] L=3.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 610 0 0 {name=l94 lab=rext}
C {lab_pin.sym} 1500 670 0 0 {name=l95 lab=hi}
C {lab_pin.sym} 1480 640 0 1 {name=l96 lab=vss}
T {test_hi: about 155 ohm across the bench resistor, so the replica reads about twice as high, and code 63 at ff (129 ohm) still reads 1.6 times above} 1560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNHI W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l97 lab=hi}
C {lab_pin.sym} 1480 800 0 1 {name=l98 lab=test_hi}
C {lab_pin.sym} 1520 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l100 lab=vss}
T {full gate drive from vss, about 10 ohm} 1560 780 0 0 0.25 0.25 {layer=8}
T {reference divider} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 0 0 0 {name=RD_0 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l101 lab=vtop}
C {lab_pin.sym} 2000 30 0 0 {name=l102 lab=d0}
C {lab_pin.sym} 1980 0 0 1 {name=l103 lab=vss}
T {1.2 kohm each, four a side; the ratio's sigma is about 0.16%, a sixth of a zq step} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 160 0 0 {name=RD_1 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 130 0 0 {name=l104 lab=d0}
C {lab_pin.sym} 2000 190 0 0 {name=l105 lab=d1}
C {lab_pin.sym} 1980 160 0 1 {name=l106 lab=vss}
T {as RD_0} 2060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 320 0 0 {name=RD_2 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 290 0 0 {name=l107 lab=d1}
C {lab_pin.sym} 2000 350 0 0 {name=l108 lab=d2}
C {lab_pin.sym} 1980 320 0 1 {name=l109 lab=vss}
T {as RD_0} 2060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 480 0 0 {name=RD_3 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 450 0 0 {name=l110 lab=d2}
C {lab_pin.sym} 2000 510 0 0 {name=l111 lab=vref}
C {lab_pin.sym} 1980 480 0 1 {name=l112 lab=vss}
T {as RD_0} 2060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 640 0 0 {name=RD_4 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 610 0 0 {name=l113 lab=vref}
C {lab_pin.sym} 2000 670 0 0 {name=l114 lab=d4}
C {lab_pin.sym} 1980 640 0 1 {name=l115 lab=vss}
T {as RD_0} 2060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 800 0 0 {name=RD_5 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 0 {name=l116 lab=d4}
C {lab_pin.sym} 2000 830 0 0 {name=l117 lab=d5}
C {lab_pin.sym} 1980 800 0 1 {name=l118 lab=vss}
T {as RD_0} 2060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 960 0 0 {name=RD_6 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 930 0 0 {name=l119 lab=d5}
C {lab_pin.sym} 2000 990 0 0 {name=l120 lab=d6}
C {lab_pin.sym} 1980 960 0 1 {name=l121 lab=vss}
T {as RD_0} 2060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 1120 0 0 {name=RD_7 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1090 0 0 {name=l122 lab=d6}
C {lab_pin.sym} 2000 1150 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1980 1120 0 1 {name=l124 lab=vss}
T {as RD_0} 2060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1280 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1250 0 0 {name=l296 lab=vref}
C {lab_pin.sym} 2000 1310 0 0 {name=l297 lab=vss}
T {1.8 pF: the latch kicks the preamplifier's common mode, and through MIB's Cgd that moved the 2.4 kohm vref node and not the low rext node, a 1.5 mV offset. MIM, so no gate current loads the divider at 125 C. vref then needs about 8 word clocks after en to settle within a tenth of a step} 2060 1260 0 0 0.25 0.25 {layer=8}
T {preamplifier} 2440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=RB L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l125 lab=vtop}
C {lab_pin.sym} 2500 30 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 2480 0 0 1 {name=l127 lab=vss}
T {22 kohm, about 37 uA; the current follows the load resistors, so the gain holds over corners} 2560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MBD W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 130 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 2480 160 0 1 {name=l129 lab=nb}
C {lab_pin.sym} 2520 190 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2520 160 0 0 {name=l131 lab=vss}
T {mirror input, long for matching with the tail} 2560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MBT W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 290 0 0 {name=l132 lab=tail}
C {lab_pin.sym} 2480 320 0 1 {name=l133 lab=nb}
C {lab_pin.sym} 2520 350 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2520 320 0 0 {name=l135 lab=vss}
T {tail of about 75 uA, twice the reference; it sits near 0.2 V at the edge of saturation, which costs only common-mode rejection} 2560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MIA W=48 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 450 0 0 {name=l136 lab=pa}
C {lab_pin.sym} 2480 480 0 1 {name=l137 lab=rext}
C {lab_pin.sym} 2520 510 0 0 {name=l138 lab=tail}
C {lab_pin.sym} 2520 480 0 0 {name=l139 lab=vss}
T {96 um2 for about 0.35 mV of Vt sigma per device, against about 4 mV of rext for a zq step at tt} 2560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MIB W=48 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 610 0 0 {name=l140 lab=pb}
C {lab_pin.sym} 2480 640 0 1 {name=l141 lab=vref}
C {lab_pin.sym} 2520 670 0 0 {name=l142 lab=tail}
C {lab_pin.sym} 2520 640 0 0 {name=l143 lab=vss}
T {as MIA} 2560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 800 0 0 {name=RLA L=51 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 770 0 0 {name=l144 lab=vtop}
C {lab_pin.sym} 2500 830 0 0 {name=l145 lab=pa}
C {lab_pin.sym} 2480 800 0 1 {name=l146 lab=vss}
T {12 kohm, 1.41 um wide so that a pair matches to 0.35%; the gain of about 7 divides the latch offset} 2560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 960 0 0 {name=RLB L=51 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 930 0 0 {name=l147 lab=vtop}
C {lab_pin.sym} 2500 990 0 0 {name=l148 lab=pb}
C {lab_pin.sym} 2480 960 0 1 {name=l149 lab=vss}
T {as RLA} 2560 940 0 0 0.25 0.25 {layer=8}
T {clock gate} 2940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MCG1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -30 0 0 {name=l150 lab=ckn}
C {lab_pin.sym} 2980 0 0 1 {name=l151 lab=clk}
C {lab_pin.sym} 3020 30 0 0 {name=l152 lab=cg1}
C {lab_pin.sym} 3020 0 0 0 {name=l153 lab=vss}
T {NAND of clk and en, twice the minimum for the stack} 3060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MCG2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 130 0 0 {name=l154 lab=cg1}
C {lab_pin.sym} 2980 160 0 1 {name=l155 lab=en}
C {lab_pin.sym} 3020 190 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 3020 160 0 0 {name=l157 lab=vss}
T {as MCG1} 3060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MCG3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 350 0 0 {name=l158 lab=ckn}
C {lab_pin.sym} 2980 320 0 1 {name=l159 lab=clk}
C {lab_pin.sym} 3020 290 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 3020 320 0 0 {name=l161 lab=vdd}
T {minimum pull-up} 3060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MCG4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 510 0 0 {name=l162 lab=ckn}
C {lab_pin.sym} 2980 480 0 1 {name=l163 lab=en}
C {lab_pin.sym} 3020 450 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 3020 480 0 0 {name=l165 lab=vdd}
T {minimum pull-up} 3060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=MCG5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 610 0 0 {name=l166 lab=ckg}
C {lab_pin.sym} 2980 640 0 1 {name=l167 lab=ckn}
C {lab_pin.sym} 3020 670 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 3020 640 0 0 {name=l169 lab=vss}
T {drives the latch tail and four precharge gates, about 25 fF} 3060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MCG6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 830 0 0 {name=l170 lab=ckg}
C {lab_pin.sym} 2980 800 0 1 {name=l171 lab=ckn}
C {lab_pin.sym} 3020 770 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l173 lab=vdd}
T {twice the pull-down, so the decision starts within tens of ps of the clock edge} 3060 780 0 0 0.25 0.25 {layer=8}
T {StrongARM latch} 3440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MCK W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 0 {name=l174 lab=sx}
C {lab_pin.sym} 3480 0 0 1 {name=l175 lab=ckg}
C {lab_pin.sym} 3520 30 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l177 lab=vss}
T {tail, as wide as the input pair} 3560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 130 0 0 {name=l178 lab=da}
C {lab_pin.sym} 3480 160 0 1 {name=l179 lab=pa}
C {lab_pin.sym} 3520 190 0 0 {name=l180 lab=sx}
C {lab_pin.sym} 3520 160 0 0 {name=l181 lab=vss}
T {4 um2, 1.7 mV per device, a few tenths of a mV behind the preamplifier} 3560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 290 0 0 {name=l182 lab=db}
C {lab_pin.sym} 3480 320 0 1 {name=l183 lab=pb}
C {lab_pin.sym} 3520 350 0 0 {name=l184 lab=sx}
C {lab_pin.sym} 3520 320 0 0 {name=l185 lab=vss}
T {as MA} 3560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MLNA W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 0 {name=l186 lab=outa}
C {lab_pin.sym} 3480 480 0 1 {name=l187 lab=outb}
C {lab_pin.sym} 3520 510 0 0 {name=l188 lab=da}
C {lab_pin.sym} 3520 480 0 0 {name=l189 lab=vss}
T {long for matching, since its mismatch acts at the start of regeneration; still resolves well inside 2 ns} 3560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 640 0 0 {name=MLNB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 610 0 0 {name=l190 lab=outb}
C {lab_pin.sym} 3480 640 0 1 {name=l191 lab=outa}
C {lab_pin.sym} 3520 670 0 0 {name=l192 lab=db}
C {lab_pin.sym} 3520 640 0 0 {name=l193 lab=vss}
T {as MLNA} 3560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=MLPA W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 830 0 0 {name=l194 lab=outa}
C {lab_pin.sym} 3480 800 0 1 {name=l195 lab=outb}
C {lab_pin.sym} 3520 770 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 3520 800 0 0 {name=l197 lab=vdd}
T {cross-coupled pull-up, long for matching as MLNA} 3560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 960 0 0 {name=MLPB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 990 0 0 {name=l198 lab=outb}
C {lab_pin.sym} 3480 960 0 1 {name=l199 lab=outa}
C {lab_pin.sym} 3520 930 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 3520 960 0 0 {name=l201 lab=vdd}
T {as MLPA} 3560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1120 0 0 {name=MRA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1150 0 0 {name=l202 lab=outa}
C {lab_pin.sym} 3480 1120 0 1 {name=l203 lab=ckg}
C {lab_pin.sym} 3520 1090 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 3520 1120 0 0 {name=l205 lab=vdd}
T {precharge, done within the 4 ns low phase} 3560 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1280 0 0 {name=MRB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1310 0 0 {name=l206 lab=outb}
C {lab_pin.sym} 3480 1280 0 1 {name=l207 lab=ckg}
C {lab_pin.sym} 3520 1250 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 3520 1280 0 0 {name=l209 lab=vdd}
T {as MRA} 3560 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1440 0 0 {name=MRDA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1470 0 0 {name=l210 lab=da}
C {lab_pin.sym} 3480 1440 0 1 {name=l211 lab=ckg}
C {lab_pin.sym} 3520 1410 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 3520 1440 0 0 {name=l213 lab=vdd}
T {precharges the pair's drains, so no charge from the last decision is left} 3560 1420 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1600 0 0 {name=MRDB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1630 0 0 {name=l214 lab=db}
C {lab_pin.sym} 3480 1600 0 1 {name=l215 lab=ckg}
C {lab_pin.sym} 3520 1570 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 3520 1600 0 0 {name=l217 lab=vdd}
T {as MRDA} 3560 1580 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1760 0 0 {name=MSAN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1730 0 0 {name=l280 lab=sa}
C {lab_pin.sym} 3480 1760 0 1 {name=l281 lab=outa}
C {lab_pin.sym} 3520 1790 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 3520 1760 0 0 {name=l283 lab=vss}
T {buffer, so the held state of the set-reset latch never loads outa and outb unequally} 3560 1740 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1920 0 0 {name=MSAP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1950 0 0 {name=l284 lab=sa}
C {lab_pin.sym} 3480 1920 0 1 {name=l285 lab=outa}
C {lab_pin.sym} 3520 1890 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 3520 1920 0 0 {name=l287 lab=vdd}
T {minimum inverter} 3560 1900 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2080 0 0 {name=MSBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 2050 0 0 {name=l288 lab=sb}
C {lab_pin.sym} 3480 2080 0 1 {name=l289 lab=outb}
C {lab_pin.sym} 3520 2110 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 3520 2080 0 0 {name=l291 lab=vss}
T {as MSAN} 3560 2060 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2240 0 0 {name=MSBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 2270 0 0 {name=l292 lab=sb}
C {lab_pin.sym} 3480 2240 0 1 {name=l293 lab=outb}
C {lab_pin.sym} 3520 2210 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 3520 2240 0 0 {name=l295 lab=vdd}
T {minimum inverter} 3560 2220 0 0 0.25 0.25 {layer=8}
T {output latch and enable} 3940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MQ1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 -30 0 0 {name=l218 lab=q}
C {lab_pin.sym} 3980 0 0 1 {name=l219 lab=sb}
C {lab_pin.sym} 4020 30 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l221 lab=vss}
T {NOR set-reset latch, holds the decision through precharge} 4060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MQ2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 130 0 0 {name=l222 lab=q}
C {lab_pin.sym} 3980 160 0 1 {name=l223 lab=qb}
C {lab_pin.sym} 4020 190 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 4020 160 0 0 {name=l225 lab=vss}
T {as MQ1} 4060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 320 0 0 {name=MQ3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 350 0 0 {name=l226 lab=q1}
C {lab_pin.sym} 3980 320 0 1 {name=l227 lab=sb}
C {lab_pin.sym} 4020 290 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 4020 320 0 0 {name=l229 lab=vdd}
T {series pull-up, twice the minimum} 4060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 480 0 0 {name=MQ4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 510 0 0 {name=l230 lab=q}
C {lab_pin.sym} 3980 480 0 1 {name=l231 lab=qb}
C {lab_pin.sym} 4020 450 0 0 {name=l232 lab=q1}
C {lab_pin.sym} 4020 480 0 0 {name=l233 lab=vdd}
T {as MQ3} 4060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=MQ5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 610 0 0 {name=l234 lab=qb}
C {lab_pin.sym} 3980 640 0 1 {name=l235 lab=sa}
C {lab_pin.sym} 4020 670 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 4020 640 0 0 {name=l237 lab=vss}
T {as MQ1} 4060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MQ6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 770 0 0 {name=l238 lab=qb}
C {lab_pin.sym} 3980 800 0 1 {name=l239 lab=q}
C {lab_pin.sym} 4020 830 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 4020 800 0 0 {name=l241 lab=vss}
T {as MQ1} 4060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 960 0 0 {name=MQ7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 990 0 0 {name=l242 lab=q2}
C {lab_pin.sym} 3980 960 0 1 {name=l243 lab=sa}
C {lab_pin.sym} 4020 930 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 4020 960 0 0 {name=l245 lab=vdd}
T {as MQ3} 4060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1120 0 0 {name=MQ8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1150 0 0 {name=l246 lab=qb}
C {lab_pin.sym} 3980 1120 0 1 {name=l247 lab=q}
C {lab_pin.sym} 4020 1090 0 0 {name=l248 lab=q2}
C {lab_pin.sym} 4020 1120 0 0 {name=l249 lab=vdd}
T {as MQ3} 4060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1280 0 0 {name=MO1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1250 0 0 {name=l250 lab=ob}
C {lab_pin.sym} 3980 1280 0 1 {name=l251 lab=q}
C {lab_pin.sym} 4020 1310 0 0 {name=l252 lab=o1}
C {lab_pin.sym} 4020 1280 0 0 {name=l253 lab=vss}
T {NAND with en, so out is a defined 0 while disabled} 4060 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1440 0 0 {name=MO2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1410 0 0 {name=l254 lab=o1}
C {lab_pin.sym} 3980 1440 0 1 {name=l255 lab=en}
C {lab_pin.sym} 4020 1470 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 4020 1440 0 0 {name=l257 lab=vss}
T {as MO1} 4060 1420 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1600 0 0 {name=MO3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1630 0 0 {name=l258 lab=ob}
C {lab_pin.sym} 3980 1600 0 1 {name=l259 lab=q}
C {lab_pin.sym} 4020 1570 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 4020 1600 0 0 {name=l261 lab=vdd}
T {minimum pull-up} 4060 1580 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1760 0 0 {name=MO4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1790 0 0 {name=l262 lab=ob}
C {lab_pin.sym} 3980 1760 0 1 {name=l263 lab=en}
C {lab_pin.sym} 4020 1730 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 4020 1760 0 0 {name=l265 lab=vdd}
T {minimum pull-up} 4060 1740 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1920 0 0 {name=MO5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1890 0 0 {name=l266 lab=out}
C {lab_pin.sym} 3980 1920 0 1 {name=l267 lab=ob}
C {lab_pin.sym} 4020 1950 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 4020 1920 0 0 {name=l269 lab=vss}
T {drives a flop input and its wire, about 20 fF} 4060 1900 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2080 0 0 {name=MO6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 2110 0 0 {name=l270 lab=out}
C {lab_pin.sym} 3980 2080 0 1 {name=l271 lab=ob}
C {lab_pin.sym} 4020 2050 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 4020 2080 0 0 {name=l273 lab=vdd}
T {twice the NMOS for equal edges} 4060 2060 0 0 0.25 0.25 {layer=8}
T {wire estimates} 4440 -90 0 0 0.4 0.4 {}
C {capa.sym} 4500 0 0 0 {name=Cwrext m=1 value=18f device="wire estimate"}
C {lab_pin.sym} 4500 -30 0 0 {name=l274 lab=rext}
C {lab_pin.sym} 4500 30 0 0 {name=l275 lab=vss}
T {150 um of met3 from the pad at 0.12 fF/um} 4560 -20 0 0 0.25 0.25 {layer=8}
C {capa.sym} 4500 160 0 0 {name=Cwvtop m=1 value=12f device="wire estimate"}
C {lab_pin.sym} 4500 130 0 0 {name=l276 lab=vtop}
C {lab_pin.sym} 4500 190 0 0 {name=l277 lab=vss}
T {100 um of met3 across the replica and divider} 4560 140 0 0 0.25 0.25 {layer=8}
C {capa.sym} 4500 320 0 0 {name=Cwout m=1 value=12f device="wire estimate"}
C {lab_pin.sym} 4500 290 0 0 {name=l278 lab=out}
C {lab_pin.sym} 4500 350 0 0 {name=l279 lab=vss}
T {100 um of met2 to the logic} 4560 300 0 0 0.25 0.25 {layer=8}
T {over leg} 1440 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 960 0 0 {name=RZO_0 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 930 0 0 {name=l298 lab=vtop}
C {lab_pin.sym} 1500 990 0 0 {name=l299 lab=zoa}
C {lab_pin.sym} 1480 960 0 1 {name=l300 lab=vss}
T {a copy of bit 0, on only for the read above code 63: with the replica half a step light it reads code 63 at 63.5} 1560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1120 0 0 {name=RZO_1 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1090 0 0 {name=l301 lab=zoa}
C {lab_pin.sym} 1500 1150 0 0 {name=l302 lab=zob}
C {lab_pin.sym} 1480 1120 0 1 {name=l303 lab=vss}
T {as RZO_0} 1560 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1280 0 0 {name=RZO_2 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1250 0 0 {name=l304 lab=zob}
C {lab_pin.sym} 1500 1310 0 0 {name=l305 lab=zoc}
C {lab_pin.sym} 1480 1280 0 1 {name=l306 lab=vss}
T {as RZO_0} 1560 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1440 0 0 {name=RZO_3 L=3.773 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1410 0 0 {name=l307 lab=zoc}
C {lab_pin.sym} 1500 1470 0 0 {name=l308 lab=zo}
C {lab_pin.sym} 1480 1440 0 1 {name=l309 lab=vss}
T {as RZO_0} 1560 1420 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MZO W=1.41 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1570 0 0 {name=l310 lab=zo}
C {lab_pin.sym} 1480 1600 0 1 {name=l311 lab=over}
C {lab_pin.sym} 1520 1630 0 0 {name=l312 lab=rext}
C {lab_pin.sym} 1520 1600 0 0 {name=l313 lab=rext}
T {as MZ0, so the leg is the step of bit 0 at the same switch bias} 1560 1580 0 0 0.25 0.25 {layer=8}
