v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad: ESD diodes and pad metal of one output pad} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 40 0 0 {name=p2 lab=core}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {ESD diodes} 440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/diode.sym} 500 0 0 0 {name=D1 model=diode_pd2nw_05v5_esd area=177 perim=288 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 500 -30 0 0 {name=l2 lab=vdd}
T {four 2 x 34 um p+ stripes in nwell (the model scales area by 1.54), about 175 fF at 0.9 V} 560 -20 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/diode.sym} 500 160 0 0 {name=D2 model=diode_pw2nd_05v5_esd area=114 perim=192 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 500 130 0 0 {name=l4 lab=pad}
T {four 2 x 22 um n+ stripes (the model scales area by 1.54), about 175 fF at 0.9 V} 560 140 0 0 0.25 0.25 {layer=8}
T {pad metal} 940 -90 0 0 0.4 0.4 {}
C {capa.sym} 1000 0 0 0 {name=Cpad m=1 value=200f device="wire estimate"}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=vss}
T {85 x 85 um pad, met1 to met5 stacked over substrate, met1 at 26 aF/um2 and 41 aF/um of edge} 1060 -20 0 0 0.25 0.25 {layer=8}
T {strap to the driver} 1440 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_m5.sym} 1500 0 0 0 {name=R1 W=10 L=30 model=res_generic_m5 mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=core}
T {30 um of 10 um met5, about 0.09 ohm} 1560 -20 0 0 0.25 0.25 {layer=8}
