v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {read_core.sch} -400 -700 0 0 0.5 0.5 {}
T {Two storage rows, reference pair and sense amplifier} -400 -670 0 0 0.3 0.3 {}
T {Storage rows} -100 -520 0 0 0.3 0.3 {}
C {storage_cell.sym} 0 -480 0 0 {name=x0}
C {lab_pin.sym} -60 -460 0 0 {name=l1 lab=x0}
C {lab_pin.sym} -60 -440 0 0 {name=l2 lab=sl}
C {lab_pin.sym} -60 -420 0 0 {name=l3 lab=wl0}
C {lab_pin.sym} -60 -400 0 0 {name=l4 lab=rl}
C {lab_pin.sym} -60 -380 0 0 {name=l5 lab=rsl0}
C {lab_pin.sym} -60 -360 0 0 {name=l6 lab=vss}
C {storage_cell.sym} 200 -480 0 0 {name=x1}
C {lab_pin.sym} 140 -460 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 140 -440 0 0 {name=l8 lab=sl}
C {lab_pin.sym} 140 -420 0 0 {name=l9 lab=wl1}
C {lab_pin.sym} 140 -400 0 0 {name=l10 lab=rl}
C {lab_pin.sym} 140 -380 0 0 {name=l11 lab=rsl1}
C {lab_pin.sym} 140 -360 0 0 {name=l12 lab=vss}
T {Reference pair} -100 -280 0 0 0.3 0.3 {}
C {reference_cell.sym} 0 -240 0 0 {name=xp}
C {lab_pin.sym} -60 -220 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -60 -200 0 0 {name=l14 lab=sl}
C {lab_pin.sym} -60 -180 0 0 {name=l15 lab=wlp}
C {lab_pin.sym} -60 -160 0 0 {name=l16 lab=rlr}
C {lab_pin.sym} -60 -140 0 0 {name=l17 lab=rslp}
C {lab_pin.sym} -60 -120 0 0 {name=l18 lab=vss}
C {reference_cell.sym} 200 -240 0 0 {name=xap}
C {lab_pin.sym} 140 -220 0 0 {name=l19 lab=xap}
C {lab_pin.sym} 140 -200 0 0 {name=l20 lab=sl}
C {lab_pin.sym} 140 -180 0 0 {name=l21 lab=wlap}
C {lab_pin.sym} 140 -160 0 0 {name=l22 lab=rlr}
C {lab_pin.sym} 140 -140 0 0 {name=l23 lab=rslap}
C {lab_pin.sym} 140 -120 0 0 {name=l24 lab=vss}
T {rlr load} 400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MLA W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l32 lab=rlr}
C {lab_pin.sym} 420 -170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MLB W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l36 lab=rlr}
C {lab_pin.sym} 620 -170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l39 lab=vss}
T {Two off M2 fingers, so rlr carries four drains
like rl (two storage cells) and the pair stays matched} 440 -260 0 0 0.15 0.15 {}
T {Sense amplifier} -100 -40 0 0 0.3 0.3 {}
C {sense_amp.sym} 0 0 0 0 {name=xsense}
C {lab_pin.sym} -60 20 0 0 {name=l25 lab=rl}
C {lab_pin.sym} -60 40 0 0 {name=l26 lab=rlr}
C {lab_pin.sym} -60 60 0 0 {name=l27 lab=rd}
C {lab_pin.sym} -60 80 0 0 {name=l28 lab=se}
C {lab_pin.sym} -60 100 0 0 {name=l29 lab=dout}
C {lab_pin.sym} -60 120 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -60 140 0 0 {name=l31 lab=vss}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=rl}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=rlr}
C {iopin.sym} -700 -540 0 0 {name=p3 lab=x0}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=x1}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=xp}
C {iopin.sym} -700 -450 0 0 {name=p6 lab=xap}
C {iopin.sym} -700 -420 0 0 {name=p7 lab=sl}
C {ipin.sym} -700 -390 0 0 {name=p8 lab=wl0}
C {ipin.sym} -700 -360 0 0 {name=p9 lab=wl1}
C {ipin.sym} -700 -330 0 0 {name=p10 lab=wlp}
C {ipin.sym} -700 -300 0 0 {name=p11 lab=wlap}
C {iopin.sym} -700 -270 0 0 {name=p12 lab=rsl0}
C {iopin.sym} -700 -240 0 0 {name=p13 lab=rsl1}
C {iopin.sym} -700 -210 0 0 {name=p14 lab=rslp}
C {iopin.sym} -700 -180 0 0 {name=p15 lab=rslap}
C {ipin.sym} -700 -150 0 0 {name=p16 lab=rd}
C {ipin.sym} -700 -120 0 0 {name=p17 lab=se}
C {opin.sym} -700 -90 0 0 {name=p18 lab=dout}
C {iopin.sym} -700 -60 0 0 {name=p19 lab=vdd}
C {iopin.sym} -700 -30 0 0 {name=p20 lab=vss}
