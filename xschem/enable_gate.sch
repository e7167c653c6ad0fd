v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {enable_gate.sch} -400 -700 0 0 0.5 0.5 {}
T {Row or write enable gated by the power-good} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=en}
C {opin.sym} -400 -540 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
T {NAND} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -590 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -620 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -560 0 1 {name=l2 lab=out_n}
C {lab_pin.sym} 80 -590 0 0 {name=l3 lab=in}
C {lab_pin.sym} 120 -590 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -410 0 1 {name=l6 lab=out_n}
C {lab_pin.sym} 80 -440 0 0 {name=l7 lab=en}
C {lab_pin.sym} 120 -440 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -290 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -320 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 120 -260 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 80 -290 0 0 {name=l11 lab=in}
C {lab_pin.sym} 120 -290 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 120 -110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 80 -140 0 0 {name=l15 lab=en}
C {lab_pin.sym} 120 -140 0 1 {name=l16 lab=vss}
T {Output} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -590 0 0 {name=MP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -620 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -560 0 1 {name=l18 lab=out}
C {lab_pin.sym} 680 -590 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 720 -590 0 1 {name=l20 lab=vdd}
T {W 4: drives the wr inputs of the 16 write drivers, about 0.6 pF} 760 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MN3 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l21 lab=out}
C {lab_pin.sym} 720 -410 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 -440 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 720 -440 0 1 {name=l24 lab=vss}
