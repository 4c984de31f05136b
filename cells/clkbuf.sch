v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: clock buffer with true and complement outputs} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {opin.sym} -300 80 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {input stage} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1 W=17 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdd}
T {ratio sets equal rise and fall delay} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=in}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vss}
T {drives both paths at fanout about 3} 560 140 0 0 0.25 0.25 {layer=8}
T {true path} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2 W=7.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=true1}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=inb}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {ratio tuned for duty cycle} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MN2 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 130 0 0 {name=l13 lab=true1}
C {lab_pin.sym} 980 160 0 1 {name=l14 lab=inb}
C {lab_pin.sym} 1020 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l16 lab=vss}
T {delay matched to the complement pass gate} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MP3 W=28 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 350 0 0 {name=l17 lab=true2}
C {lab_pin.sym} 980 320 0 1 {name=l18 lab=true1}
C {lab_pin.sym} 1020 290 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l20 lab=vdd}
T {ratio tuned for duty cycle} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MN3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 450 0 0 {name=l21 lab=true2}
C {lab_pin.sym} 980 480 0 1 {name=l22 lab=true1}
C {lab_pin.sym} 1020 510 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l24 lab=vss}
T {fanout about 3 into the output stage} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MP4 W=86 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 670 0 0 {name=l25 lab=out}
C {lab_pin.sym} 980 640 0 1 {name=l26 lab=true2}
C {lab_pin.sym} 1020 610 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l28 lab=vdd}
T {3.4 times the nfet for equal edges} 1060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4 W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 0 {name=l29 lab=out}
C {lab_pin.sym} 980 800 0 1 {name=l30 lab=true2}
C {lab_pin.sym} 1020 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l32 lab=vss}
T {55 ps edges into 200 fF of p pins and the wire} 1060 780 0 0 0.25 0.25 {layer=8}
T {complement path} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN9 W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l33 lab=comp0}
C {lab_pin.sym} 1480 0 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l35 lab=inb}
C {lab_pin.sym} 1520 0 0 0 {name=l36 lab=vss}
T {delay matched to the first true-path inverter} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MP9 W=5.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 190 0 0 {name=l37 lab=comp0}
C {lab_pin.sym} 1480 160 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l39 lab=inb}
C {lab_pin.sym} 1520 160 0 0 {name=l40 lab=vdd}
T {twice the nfet for even rise and fall} 1560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MP5 W=28 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 350 0 0 {name=l41 lab=comp1}
C {lab_pin.sym} 1480 320 0 1 {name=l42 lab=comp0}
C {lab_pin.sym} 1520 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l44 lab=vdd}
T {ratio tuned for skew} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MN5 W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 450 0 0 {name=l45 lab=comp1}
C {lab_pin.sym} 1480 480 0 1 {name=l46 lab=comp0}
C {lab_pin.sym} 1520 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l48 lab=vss}
T {sets the complement delay, tuned for skew} 1560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MP6 W=86 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 670 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1480 640 0 1 {name=l50 lab=comp1}
C {lab_pin.sym} 1520 610 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 640 0 0 {name=l52 lab=vdd}
T {same as the true output stage} 1560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN6 W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l53 lab=outb}
C {lab_pin.sym} 1480 800 0 1 {name=l54 lab=comp1}
C {lab_pin.sym} 1520 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l56 lab=vss}
T {same as the true output stage} 1560 780 0 0 0.25 0.25 {layer=8}
T {crossing alignment} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP7 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l57 lab=comp1}
C {lab_pin.sym} 1980 0 0 1 {name=l58 lab=true2}
C {lab_pin.sym} 2020 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=vdd}
T {a fifth of the stage it joins} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 0 {name=l61 lab=comp1}
C {lab_pin.sym} 1980 160 0 1 {name=l62 lab=true2}
C {lab_pin.sym} 2020 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l64 lab=vss}
T {weak cross-coupled pair pulls true2 and comp1 into step} 2060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MP8 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 350 0 0 {name=l65 lab=true2}
C {lab_pin.sym} 1980 320 0 1 {name=l66 lab=comp1}
C {lab_pin.sym} 2020 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l68 lab=vdd}
T {mirror of MP7} 2060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=true2}
C {lab_pin.sym} 1980 480 0 1 {name=l70 lab=comp1}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=vss}
T {mirror of MN7} 2060 460 0 0 0.25 0.25 {layer=8}
T {wire estimate} 2440 -90 0 0 0.4 0.4 {}
C {capa.sym} 2500 0 0 0 {name=Cw1 m=1 value=40f device="wire estimate"}
C {lab_pin.sym} 2500 -30 0 0 {name=l73 lab=out}
C {lab_pin.sym} 2500 30 0 0 {name=l74 lab=vss}
T {200 um of met2 at 0.2 fF/um} 2560 -20 0 0 0.25 0.25 {layer=8}
C {capa.sym} 2500 160 0 0 {name=Cw2 m=1 value=40f device="wire estimate"}
C {lab_pin.sym} 2500 130 0 0 {name=l75 lab=outb}
C {lab_pin.sym} 2500 190 0 0 {name=l76 lab=vss}
T {200 um of met2 at 0.2 fF/um} 2560 140 0 0 0.25 0.25 {layer=8}
