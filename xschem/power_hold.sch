v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {power_hold.sch} -400 -700 0 0 0.5 0.5 {}
T {Word-line hold while VDD is low, on VDDH} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vddh}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=wl0}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=wl1}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=wl2}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=wl3}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=wl4}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=wl5}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=wl6}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=wl7}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=wl8}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=wl9}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=wl10}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=wl11}
C {iopin.sym} -400 -150 0 0 {name=p16 lab=wl12}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=wl13}
C {iopin.sym} -400 -90 0 0 {name=p18 lab=wl14}
C {iopin.sym} -400 -60 0 0 {name=p19 lab=wl15}
C {iopin.sym} -400 -30 0 0 {name=p20 lab=wl16}
C {iopin.sym} -400 0 0 0 {name=p21 lab=wl17}
T {VDD detector} 0 -680 0 0 0.3 0.3 {}
T {det is high while VDD is below about 0.9 V, where the row drivers
leave their word lines floating.} 0 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -555 0 0 {name=MP1 W=0.42 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -585 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} 120 -525 0 1 {name=l2 lab=det}
C {lab_pin.sym} 80 -555 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -555 0 1 {name=l4 lab=vddh}
T {Weak: about 1 uA while VDD is up} 160 -595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -405 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -435 0 1 {name=l5 lab=det}
C {lab_pin.sym} 120 -375 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 80 -405 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -405 0 1 {name=l8 lab=vss}
T {Trips one threshold plus about 0.15 V above ground} 160 -445 0 0 0.15 0.15 {}
T {Buffer} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -590 0 0 {name=MP2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -620 0 1 {name=l9 lab=vddh}
C {lab_pin.sym} 720 -560 0 1 {name=l10 lab=hold_n}
C {lab_pin.sym} 680 -590 0 0 {name=l11 lab=det}
C {lab_pin.sym} 720 -590 0 1 {name=l12 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -440 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l13 lab=hold_n}
C {lab_pin.sym} 720 -410 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 680 -440 0 0 {name=l15 lab=det}
C {lab_pin.sym} 720 -440 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -290 0 0 {name=MP3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -320 0 1 {name=l17 lab=vddh}
C {lab_pin.sym} 720 -260 0 1 {name=l18 lab=hold}
C {lab_pin.sym} 680 -290 0 0 {name=l19 lab=hold_n}
C {lab_pin.sym} 720 -290 0 1 {name=l20 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -140 0 0 {name=MN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 720 -110 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 -140 0 0 {name=l23 lab=hold_n}
C {lab_pin.sym} 720 -140 0 1 {name=l24 lab=vss}
T {Word-line clamps, rows 0 to 5} 1200 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -590 0 0 {name=MN10 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -620 0 1 {name=l25 lab=wl0}
C {lab_pin.sym} 1320 -560 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1280 -590 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 1320 -590 0 1 {name=l28 lab=vss}
T {W 1: holds a floating 0.45 pF word line} 1360 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -440 0 0 {name=MN11 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l29 lab=wl1}
C {lab_pin.sym} 1320 -410 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1280 -440 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 1320 -440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -290 0 0 {name=MN12 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 1 {name=l33 lab=wl2}
C {lab_pin.sym} 1320 -260 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1280 -290 0 0 {name=l35 lab=hold}
C {lab_pin.sym} 1320 -290 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -140 0 0 {name=MN13 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l37 lab=wl3}
C {lab_pin.sym} 1320 -110 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1280 -140 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 1320 -140 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 10 0 0 {name=MN14 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -20 0 1 {name=l41 lab=wl4}
C {lab_pin.sym} 1320 40 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1280 10 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 1320 10 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 160 0 0 {name=MN15 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l45 lab=wl5}
C {lab_pin.sym} 1320 190 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 1320 160 0 1 {name=l48 lab=vss}
T {Word-line clamps, rows 6 to 11} 1800 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -590 0 0 {name=MN16 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -620 0 1 {name=l49 lab=wl6}
C {lab_pin.sym} 1920 -560 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1880 -590 0 0 {name=l51 lab=hold}
C {lab_pin.sym} 1920 -590 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -440 0 0 {name=MN17 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=l53 lab=wl7}
C {lab_pin.sym} 1920 -410 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1880 -440 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 1920 -440 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -290 0 0 {name=MN18 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -320 0 1 {name=l57 lab=wl8}
C {lab_pin.sym} 1920 -260 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1880 -290 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 1920 -290 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -140 0 0 {name=MN19 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l61 lab=wl9}
C {lab_pin.sym} 1920 -110 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1880 -140 0 0 {name=l63 lab=hold}
C {lab_pin.sym} 1920 -140 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 10 0 0 {name=MN20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -20 0 1 {name=l65 lab=wl10}
C {lab_pin.sym} 1920 40 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1880 10 0 0 {name=l67 lab=hold}
C {lab_pin.sym} 1920 10 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 160 0 0 {name=MN21 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l69 lab=wl11}
C {lab_pin.sym} 1920 190 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l71 lab=hold}
C {lab_pin.sym} 1920 160 0 1 {name=l72 lab=vss}
T {Word-line clamps, rows 12 to 17} 2400 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -590 0 0 {name=MN22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -620 0 1 {name=l73 lab=wl12}
C {lab_pin.sym} 2520 -560 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2480 -590 0 0 {name=l75 lab=hold}
C {lab_pin.sym} 2520 -590 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -440 0 0 {name=MN23 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -470 0 1 {name=l77 lab=wl13}
C {lab_pin.sym} 2520 -410 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2480 -440 0 0 {name=l79 lab=hold}
C {lab_pin.sym} 2520 -440 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -290 0 0 {name=MN24 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -320 0 1 {name=l81 lab=wl14}
C {lab_pin.sym} 2520 -260 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2480 -290 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 2520 -290 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -140 0 0 {name=MN25 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l85 lab=wl15}
C {lab_pin.sym} 2520 -110 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2480 -140 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 2520 -140 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 10 0 0 {name=MN26 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -20 0 1 {name=l89 lab=wl16}
C {lab_pin.sym} 2520 40 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2480 10 0 0 {name=l91 lab=hold}
C {lab_pin.sym} 2520 10 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 160 0 0 {name=MN27 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l93 lab=wl17}
C {lab_pin.sym} 2520 190 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2480 160 0 0 {name=l95 lab=hold}
C {lab_pin.sym} 2520 160 0 1 {name=l96 lab=vss}
