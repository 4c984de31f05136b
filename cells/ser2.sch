v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ser2: half-rate 2:1 serialiser} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -300 160 0 0 {name=p5 lab=q}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {d0 flop, master open while ck is low} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN0MT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l1 lab=d0_master}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 520 30 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vss}
T {small pass gate, 2 ns of setup to spare} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MP0MT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=d0_master}
C {lab_pin.sym} 480 160 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 520 160 0 0 {name=l8 lab=vdd}
T {twice the nfet to pass a high level as fast} 560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MP0MI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 350 0 0 {name=l9 lab=d0_master_b}
C {lab_pin.sym} 480 320 0 1 {name=l10 lab=d0_master}
C {lab_pin.sym} 520 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l12 lab=vdd}
T {twice the nfet for a mid-rail trip point} 560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MN0MI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=d0_master_b}
C {lab_pin.sym} 480 480 0 1 {name=l14 lab=d0_master}
C {lab_pin.sym} 520 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 480 0 0 {name=l16 lab=vss}
T {small storage inverter, 2 ns to settle} 560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=MP0MKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 670 0 0 {name=l17 lab=d0_master_keep_p}
C {lab_pin.sym} 480 640 0 1 {name=l18 lab=d0_master_b}
C {lab_pin.sym} 520 610 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 520 640 0 0 {name=l20 lab=vdd}
T {minimum size, off while its pass gate is on} 560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP0MKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 830 0 0 {name=l21 lab=d0_master}
C {lab_pin.sym} 480 800 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 520 770 0 0 {name=l23 lab=d0_master_keep_p}
C {lab_pin.sym} 520 800 0 0 {name=l24 lab=vdd}
T {minimum size, off while its pass gate is on} 560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MN0MKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 930 0 0 {name=l25 lab=d0_master}
C {lab_pin.sym} 480 960 0 1 {name=l26 lab=ck}
C {lab_pin.sym} 520 990 0 0 {name=l27 lab=d0_master_keep_n}
C {lab_pin.sym} 520 960 0 0 {name=l28 lab=vss}
T {minimum size, off while its pass gate is on} 560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1120 0 0 {name=MN0MKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1090 0 0 {name=l29 lab=d0_master_keep_n}
C {lab_pin.sym} 480 1120 0 1 {name=l30 lab=d0_master_b}
C {lab_pin.sym} 520 1150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 1120 0 0 {name=l32 lab=vss}
T {minimum size, off while its pass gate is on} 560 1100 0 0 0.25 0.25 {layer=8}
T {d0 flop, slave open while ck is high} 940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN0ST W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=d0_slave}
C {lab_pin.sym} 980 0 0 1 {name=l34 lab=ck}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=d0_master_b}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vss}
T {small pass gate, 2 ns of setup to spare} 1060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MP0ST W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 0 {name=l37 lab=d0_slave}
C {lab_pin.sym} 980 160 0 1 {name=l38 lab=ckb}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=d0_master_b}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=vdd}
T {twice the nfet to pass a high level as fast} 1060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MP0SI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 350 0 0 {name=l41 lab=d0_out}
C {lab_pin.sym} 980 320 0 1 {name=l42 lab=d0_slave}
C {lab_pin.sym} 1020 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=vdd}
T {twice the nfet for a mid-rail trip point} 1060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MN0SI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 450 0 0 {name=l45 lab=d0_out}
C {lab_pin.sym} 980 480 0 1 {name=l46 lab=d0_slave}
C {lab_pin.sym} 1020 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l48 lab=vss}
T {small storage inverter, 2 ns to settle} 1060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MP0SKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 670 0 0 {name=l49 lab=d0_slave_keep_p}
C {lab_pin.sym} 980 640 0 1 {name=l50 lab=d0_out}
C {lab_pin.sym} 1020 610 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l52 lab=vdd}
T {minimum size, off while its pass gate is on} 1060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MP0SKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 830 0 0 {name=l53 lab=d0_slave}
C {lab_pin.sym} 980 800 0 1 {name=l54 lab=ck}
C {lab_pin.sym} 1020 770 0 0 {name=l55 lab=d0_slave_keep_p}
C {lab_pin.sym} 1020 800 0 0 {name=l56 lab=vdd}
T {minimum size, off while its pass gate is on} 1060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MN0SKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 930 0 0 {name=l57 lab=d0_slave}
C {lab_pin.sym} 980 960 0 1 {name=l58 lab=ckb}
C {lab_pin.sym} 1020 990 0 0 {name=l59 lab=d0_slave_keep_n}
C {lab_pin.sym} 1020 960 0 0 {name=l60 lab=vss}
T {minimum size, off while its pass gate is on} 1060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MN0SKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1090 0 0 {name=l61 lab=d0_slave_keep_n}
C {lab_pin.sym} 980 1120 0 1 {name=l62 lab=d0_out}
C {lab_pin.sym} 1020 1150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l64 lab=vss}
T {minimum size, off while its pass gate is on} 1060 1100 0 0 0.25 0.25 {layer=8}
T {d1 flop, master open while ck is low} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN1MT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=d1_master}
C {lab_pin.sym} 1480 0 0 1 {name=l66 lab=ckb}
C {lab_pin.sym} 1520 30 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 1520 0 0 0 {name=l68 lab=vss}
T {small pass gate, 2 ns of setup to spare} 1560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MP1MT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 190 0 0 {name=l69 lab=d1_master}
C {lab_pin.sym} 1480 160 0 1 {name=l70 lab=ck}
C {lab_pin.sym} 1520 130 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 1520 160 0 0 {name=l72 lab=vdd}
T {twice the nfet to pass a high level as fast} 1560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MP1MI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 350 0 0 {name=l73 lab=d1_master_b}
C {lab_pin.sym} 1480 320 0 1 {name=l74 lab=d1_master}
C {lab_pin.sym} 1520 290 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l76 lab=vdd}
T {twice the nfet for a mid-rail trip point} 1560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MN1MI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 450 0 0 {name=l77 lab=d1_master_b}
C {lab_pin.sym} 1480 480 0 1 {name=l78 lab=d1_master}
C {lab_pin.sym} 1520 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l80 lab=vss}
T {small storage inverter, 2 ns to settle} 1560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MP1MKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 670 0 0 {name=l81 lab=d1_master_keep_p}
C {lab_pin.sym} 1480 640 0 1 {name=l82 lab=d1_master_b}
C {lab_pin.sym} 1520 610 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 640 0 0 {name=l84 lab=vdd}
T {minimum size, off while its pass gate is on} 1560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP1MKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 830 0 0 {name=l85 lab=d1_master}
C {lab_pin.sym} 1480 800 0 1 {name=l86 lab=ckb}
C {lab_pin.sym} 1520 770 0 0 {name=l87 lab=d1_master_keep_p}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=vdd}
T {minimum size, off while its pass gate is on} 1560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MN1MKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 930 0 0 {name=l89 lab=d1_master}
C {lab_pin.sym} 1480 960 0 1 {name=l90 lab=ck}
C {lab_pin.sym} 1520 990 0 0 {name=l91 lab=d1_master_keep_n}
C {lab_pin.sym} 1520 960 0 0 {name=l92 lab=vss}
T {minimum size, off while its pass gate is on} 1560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1120 0 0 {name=MN1MKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1090 0 0 {name=l93 lab=d1_master_keep_n}
C {lab_pin.sym} 1480 1120 0 1 {name=l94 lab=d1_master_b}
C {lab_pin.sym} 1520 1150 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1120 0 0 {name=l96 lab=vss}
T {minimum size, off while its pass gate is on} 1560 1100 0 0 0.25 0.25 {layer=8}
T {d1 flop, slave open while ck is high} 1940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN1ST W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l97 lab=d1_slave}
C {lab_pin.sym} 1980 0 0 1 {name=l98 lab=ck}
C {lab_pin.sym} 2020 30 0 0 {name=l99 lab=d1_master_b}
C {lab_pin.sym} 2020 0 0 0 {name=l100 lab=vss}
T {small pass gate, 2 ns of setup to spare} 2060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=MP1ST W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 190 0 0 {name=l101 lab=d1_slave}
C {lab_pin.sym} 1980 160 0 1 {name=l102 lab=ckb}
C {lab_pin.sym} 2020 130 0 0 {name=l103 lab=d1_master_b}
C {lab_pin.sym} 2020 160 0 0 {name=l104 lab=vdd}
T {twice the nfet to pass a high level as fast} 2060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MP1SI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 350 0 0 {name=l105 lab=d1_out}
C {lab_pin.sym} 1980 320 0 1 {name=l106 lab=d1_slave}
C {lab_pin.sym} 2020 290 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 320 0 0 {name=l108 lab=vdd}
T {twice the nfet for a mid-rail trip point} 2060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MN1SI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 450 0 0 {name=l109 lab=d1_out}
C {lab_pin.sym} 1980 480 0 1 {name=l110 lab=d1_slave}
C {lab_pin.sym} 2020 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l112 lab=vss}
T {small storage inverter, 2 ns to settle} 2060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MP1SKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 670 0 0 {name=l113 lab=d1_slave_keep_p}
C {lab_pin.sym} 1980 640 0 1 {name=l114 lab=d1_out}
C {lab_pin.sym} 2020 610 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 640 0 0 {name=l116 lab=vdd}
T {minimum size, off while its pass gate is on} 2060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP1SKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 830 0 0 {name=l117 lab=d1_slave}
C {lab_pin.sym} 1980 800 0 1 {name=l118 lab=ck}
C {lab_pin.sym} 2020 770 0 0 {name=l119 lab=d1_slave_keep_p}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vdd}
T {minimum size, off while its pass gate is on} 2060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MN1SKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 930 0 0 {name=l121 lab=d1_slave}
C {lab_pin.sym} 1980 960 0 1 {name=l122 lab=ckb}
C {lab_pin.sym} 2020 990 0 0 {name=l123 lab=d1_slave_keep_n}
C {lab_pin.sym} 2020 960 0 0 {name=l124 lab=vss}
T {minimum size, off while its pass gate is on} 2060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MN1SKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1090 0 0 {name=l125 lab=d1_slave_keep_n}
C {lab_pin.sym} 1980 1120 0 1 {name=l126 lab=d1_out}
C {lab_pin.sym} 2020 1150 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1120 0 0 {name=l128 lab=vss}
T {minimum size, off while its pass gate is on} 2060 1100 0 0 0.25 0.25 {layer=8}
T {d1 latch, open while ck is low} 2440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNLT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -30 0 0 {name=l129 lab=d1_latch}
C {lab_pin.sym} 2480 0 0 1 {name=l130 lab=ckb}
C {lab_pin.sym} 2520 30 0 0 {name=l131 lab=d1_out}
C {lab_pin.sym} 2520 0 0 0 {name=l132 lab=vss}
T {small pass gate, 2 ns of setup to spare} 2560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 160 0 0 {name=MPLT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 190 0 0 {name=l133 lab=d1_latch}
C {lab_pin.sym} 2480 160 0 1 {name=l134 lab=ck}
C {lab_pin.sym} 2520 130 0 0 {name=l135 lab=d1_out}
C {lab_pin.sym} 2520 160 0 0 {name=l136 lab=vdd}
T {twice the nfet to pass a high level as fast} 2560 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 320 0 0 {name=MPLI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 350 0 0 {name=l137 lab=d1_latch_b}
C {lab_pin.sym} 2480 320 0 1 {name=l138 lab=d1_latch}
C {lab_pin.sym} 2520 290 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2520 320 0 0 {name=l140 lab=vdd}
T {twice the nfet for a mid-rail trip point} 2560 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MNLI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 450 0 0 {name=l141 lab=d1_latch_b}
C {lab_pin.sym} 2480 480 0 1 {name=l142 lab=d1_latch}
C {lab_pin.sym} 2520 510 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2520 480 0 0 {name=l144 lab=vss}
T {small storage inverter, 2 ns to settle} 2560 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=MPLKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 670 0 0 {name=l145 lab=d1_latch_keep_p}
C {lab_pin.sym} 2480 640 0 1 {name=l146 lab=d1_latch_b}
C {lab_pin.sym} 2520 610 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2520 640 0 0 {name=l148 lab=vdd}
T {minimum size, off while its pass gate is on} 2560 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MPLKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 830 0 0 {name=l149 lab=d1_latch}
C {lab_pin.sym} 2480 800 0 1 {name=l150 lab=ckb}
C {lab_pin.sym} 2520 770 0 0 {name=l151 lab=d1_latch_keep_p}
C {lab_pin.sym} 2520 800 0 0 {name=l152 lab=vdd}
T {minimum size, off while its pass gate is on} 2560 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 960 0 0 {name=MNLKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 930 0 0 {name=l153 lab=d1_latch}
C {lab_pin.sym} 2480 960 0 1 {name=l154 lab=ck}
C {lab_pin.sym} 2520 990 0 0 {name=l155 lab=d1_latch_keep_n}
C {lab_pin.sym} 2520 960 0 0 {name=l156 lab=vss}
T {minimum size, off while its pass gate is on} 2560 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MNLKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1090 0 0 {name=l157 lab=d1_latch_keep_n}
C {lab_pin.sym} 2480 1120 0 1 {name=l158 lab=d1_latch_b}
C {lab_pin.sym} 2520 1150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2520 1120 0 0 {name=l160 lab=vss}
T {minimum size, off while its pass gate is on} 2560 1100 0 0 0.25 0.25 {layer=8}
T {output mux} 2940 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPAD W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 30 0 0 {name=l161 lab=mux_d0_p}
C {lab_pin.sym} 2980 0 0 1 {name=l162 lab=d0_out}
C {lab_pin.sym} 3020 -30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l164 lab=vdd}
T {2.6 times the nfets for equal q edges} 3060 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MPAC W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 190 0 0 {name=l165 lab=mux}
C {lab_pin.sym} 2980 160 0 1 {name=l166 lab=ck}
C {lab_pin.sym} 3020 130 0 0 {name=l167 lab=mux_d0_p}
C {lab_pin.sym} 3020 160 0 0 {name=l168 lab=vdd}
T {2.6 times the nfets for equal q edges} 3060 140 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=MNAC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 290 0 0 {name=l169 lab=mux}
C {lab_pin.sym} 2980 320 0 1 {name=l170 lab=ckb}
C {lab_pin.sym} 3020 350 0 0 {name=l171 lab=mux_d0_n}
C {lab_pin.sym} 3020 320 0 0 {name=l172 lab=vss}
T {stack of two drives mux in about 35 ps} 3060 300 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MNAD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 450 0 0 {name=l173 lab=mux_d0_n}
C {lab_pin.sym} 2980 480 0 1 {name=l174 lab=d0_out}
C {lab_pin.sym} 3020 510 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l176 lab=vss}
T {stack of two drives mux in about 35 ps} 3060 460 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MPBD W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 670 0 0 {name=l177 lab=mux_d1_p}
C {lab_pin.sym} 2980 640 0 1 {name=l178 lab=d1_latch}
C {lab_pin.sym} 3020 610 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3020 640 0 0 {name=l180 lab=vdd}
T {2.6 times the nfets for equal q edges} 3060 620 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPBC W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 830 0 0 {name=l181 lab=mux}
C {lab_pin.sym} 2980 800 0 1 {name=l182 lab=ckb}
C {lab_pin.sym} 3020 770 0 0 {name=l183 lab=mux_d1_p}
C {lab_pin.sym} 3020 800 0 0 {name=l184 lab=vdd}
T {2.6 times the nfets for equal q edges} 3060 780 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MNBC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 930 0 0 {name=l185 lab=mux}
C {lab_pin.sym} 2980 960 0 1 {name=l186 lab=ck}
C {lab_pin.sym} 3020 990 0 0 {name=l187 lab=mux_d1_n}
C {lab_pin.sym} 3020 960 0 0 {name=l188 lab=vss}
T {stack of two drives mux in about 35 ps} 3060 940 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MNBD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1090 0 0 {name=l189 lab=mux_d1_n}
C {lab_pin.sym} 2980 1120 0 1 {name=l190 lab=d1_latch}
C {lab_pin.sym} 3020 1150 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3020 1120 0 0 {name=l192 lab=vss}
T {stack of two drives mux in about 35 ps} 3060 1100 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1280 0 0 {name=MPQI W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1310 0 0 {name=l193 lab=q}
C {lab_pin.sym} 2980 1280 0 1 {name=l194 lab=mux}
C {lab_pin.sym} 3020 1250 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3020 1280 0 0 {name=l196 lab=vdd}
T {2.6 times the nfet for equal edges} 3060 1260 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MNQI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1410 0 0 {name=l197 lab=q}
C {lab_pin.sym} 2980 1440 0 1 {name=l198 lab=mux}
C {lab_pin.sym} 3020 1470 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3020 1440 0 0 {name=l200 lab=vss}
T {drives about 11 fF of retime4 input and wire} 3060 1420 0 0 0.25 0.25 {layer=8}
