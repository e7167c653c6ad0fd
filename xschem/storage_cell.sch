v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {storage_cell.sch} -400 -700 0 0 0.5 0.5 {}
T {Storage bit, 2T1MTJ} -400 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=9 L=0.8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sl}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=wl}
T {M1: W/L 11 gives about 600 Ohm at a 3.0 V word line for the
240 uA AP-to-P write at ss_cold and fs_hot, and 7.2 um^2 of
gate keeps its threshold sigma small enough for the offset share} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2A W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=rl}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=rsl}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2B W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=rl}
C {lab_pin.sym} 220 -170 0 1 {name=l10 lab=rsl}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l12 lab=x}
T {M2A, M2B: two single-finger devices, 210 uS together at fs_hot
with the gate near 0.9 V. Separate instances because ngspice bins
a multi-finger device by its total width, so a reference M2 is
exactly one of these fingers. L 1.5 keeps the threshold sigma
near 1.2 mV for the pair} 0 -330 0 0 0.15 0.15 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=x}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=sl}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=wl}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=rl}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=rsl}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
