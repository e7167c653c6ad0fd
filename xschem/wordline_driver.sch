v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {wordline_driver.sch} -400 -700 0 0 0.5 0.5 {}
T {Level-shifting word-line and read-select driver} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=wl_on}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=rsl_on}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=wlr}
C {opin.sym} -400 -480 0 0 {name=p5 lab=wl}
C {opin.sym} -400 -450 0 0 {name=p6 lab=rsl}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vddh}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
T {Row enable} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -170 0 1 {name=l2 lab=wl_on_n}
C {lab_pin.sym} -320 -200 0 0 {name=l3 lab=wl_on}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l5 lab=wl_on_n}
C {lab_pin.sym} -280 -70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l7 lab=wl_on}
C {lab_pin.sym} -280 -100 0 1 {name=l8 lab=vss}
T {Write request} 0 -680 0 0 0.3 0.3 {}
T {rd and the reference rows' wl_on switch on the same clock edge with up
to 300 ps of skew. The long PMOS stack delays the rising edge of write,
so a row never starts towards VDDH inside that window. The falling edge
is fast.} 0 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l10 lab=write_mid}
C {lab_pin.sym} -20 -500 0 0 {name=l11 lab=rd}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l13 lab=write_mid}
C {lab_pin.sym} 20 -350 0 1 {name=l14 lab=write}
C {lab_pin.sym} -20 -380 0 0 {name=l15 lab=wl_on_n}
C {lab_pin.sym} 20 -380 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l17 lab=write}
C {lab_pin.sym} 20 -220 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 -250 0 0 {name=l19 lab=wl_on_n}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l21 lab=write}
C {lab_pin.sym} 220 -220 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l23 lab=rd}
C {lab_pin.sym} 220 -250 0 1 {name=l24 lab=vss}
T {Write level shifter} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -550 0 0 {name=MP4 W=0.84 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l25 lab=vddh}
C {lab_pin.sym} 620 -520 0 1 {name=l26 lab=pull_up_n}
C {lab_pin.sym} 580 -550 0 0 {name=l27 lab=write}
C {lab_pin.sym} 620 -550 0 1 {name=l28 lab=vddh}
T {Gate on write, so the load is weak while write is high
(VDD - VDDH of drive) and strong while it is low} 660 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l29 lab=pull_up_n}
C {lab_pin.sym} 620 -370 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l31 lab=write}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=vss}
T {W 4: holds pull_up_n below 0.3 V against MP4 at sf_cold} 660 -440 0 0 0.15 0.15 {}
T {Read level shifter} 600 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -150 0 0 {name=MP5 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l33 lab=vddh}
C {lab_pin.sym} 620 -120 0 1 {name=l34 lab=pass_hn}
C {lab_pin.sym} 580 -150 0 0 {name=l35 lab=wl_on}
C {lab_pin.sym} 620 -150 0 1 {name=l36 lab=vddh}
T {Weak while the row is on, strong when it turns off} 660 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN5 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=pass_hn}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=pass_stack}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=wl_on}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 130 0 0 {name=MN6 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l41 lab=pass_stack}
C {lab_pin.sym} 620 160 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 580 130 0 0 {name=l43 lab=rd}
C {lab_pin.sym} 620 130 0 1 {name=l44 lab=vss}
T {W 16: wl_on drives the stack directly, to keep a gate delay out of the access} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -150 0 0 {name=MP6 W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l45 lab=vddh}
C {lab_pin.sym} 920 -120 0 1 {name=l46 lab=pass_gate}
C {lab_pin.sym} 880 -150 0 0 {name=l47 lab=pass_hn}
C {lab_pin.sym} 920 -150 0 1 {name=l48 lab=vddh}
T {W 12: drives the 80 fF gate of MPASS} 960 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MN7 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=pass_gate}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=pass_hn}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vss}
T {Word-line pull-down gate} 600 250 0 0 0.3 0.3 {}
T {MD turns on only once pull_up_n is back at VDDH and MN10 has
released wl_off, so it never pulls against MU or against wlr.} 600 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l54 lab=off_mid}
C {lab_pin.sym} 580 400 0 0 {name=l55 lab=wl_on}
C {lab_pin.sym} 620 400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 530 0 0 {name=MN8 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l57 lab=off_mid}
C {lab_pin.sym} 620 560 0 1 {name=l58 lab=wl_off}
C {lab_pin.sym} 580 530 0 0 {name=l59 lab=pull_up_n}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 530 0 0 {name=MN9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 500 0 1 {name=l61 lab=wl_off}
C {lab_pin.sym} 820 560 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 780 530 0 0 {name=l63 lab=wl_on}
C {lab_pin.sym} 820 530 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 530 0 0 {name=MN10 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 500 0 1 {name=l65 lab=wl_off}
C {lab_pin.sym} 1020 560 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 980 530 0 0 {name=l67 lab=pass_gate}
C {lab_pin.sym} 1020 530 0 1 {name=l68 lab=vss}
T {Read-select gates} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -280 430 0 1 {name=l70 lab=rsl_on_n}
C {lab_pin.sym} -320 400 0 0 {name=l71 lab=rsl_on}
C {lab_pin.sym} -280 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MN11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l73 lab=rsl_on_n}
C {lab_pin.sym} -280 530 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -320 500 0 0 {name=l75 lab=rsl_on}
C {lab_pin.sym} -280 500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MP9 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -80 430 0 1 {name=l78 lab=rsl_up_n}
C {lab_pin.sym} -120 400 0 0 {name=l79 lab=rd}
C {lab_pin.sym} -80 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l82 lab=rsl_up_n}
C {lab_pin.sym} 80 400 0 0 {name=l83 lab=rsl_on_n}
C {lab_pin.sym} 120 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} -60 550 0 0 {name=R1 W=0.5 L=100 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 520 0 1 {name=l85 lab=rsl_up_n}
C {lab_pin.sym} -60 580 0 1 {name=l86 lab=rsl_dn}
T {Splits the gate so that the two rsl devices
break before they make. L 100, about 10 kOhm: at read-mode exit
MRN turns on over about 1.5 ns, once bl and the idle rows'
X nodes are on their way down, so their M2s draw little
channel charge through the junctions} 0 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 700 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l87 lab=rsl_dn}
C {lab_pin.sym} -80 730 0 1 {name=l88 lab=rsl_stack}
C {lab_pin.sym} -120 700 0 0 {name=l89 lab=rd}
C {lab_pin.sym} -80 700 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 830 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 800 0 1 {name=l91 lab=rsl_stack}
C {lab_pin.sym} -80 860 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -120 830 0 0 {name=l93 lab=rsl_on_n}
C {lab_pin.sym} -80 830 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPRD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l301 lab=rd_n}
C {lab_pin.sym} 280 400 0 0 {name=l302 lab=rd}
C {lab_pin.sym} 320 400 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNRD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l304 lab=rd_n}
C {lab_pin.sym} 320 530 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l306 lab=rd}
C {lab_pin.sym} 320 500 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=MPF1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 520 680 0 1 {name=l309 lab=rsl_fast}
C {lab_pin.sym} 480 650 0 0 {name=l310 lab=rd_n}
C {lab_pin.sym} 520 650 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 780 0 0 {name=MPF2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l312 lab=rsl_fast}
C {lab_pin.sym} 520 810 0 1 {name=l313 lab=rsl_dn}
C {lab_pin.sym} 480 780 0 0 {name=l314 lab=rsl_on_n}
C {lab_pin.sym} 520 780 0 1 {name=l315 lab=vdd}
T {Access path of rsl_dn, on only while rd and rsl_on are high,
so R1 slows the exit and not the access. W 4 as MP9 and MP10} 560 700 0 0 0.15 0.15 {}
T {Word line} 1600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -550 0 0 {name=MU W=10 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -580 0 1 {name=l95 lab=vddh}
C {lab_pin.sym} 1620 -520 0 1 {name=l96 lab=wl}
C {lab_pin.sym} 1580 -550 0 0 {name=l97 lab=pull_up_n}
C {lab_pin.sym} 1620 -550 0 1 {name=l98 lab=vddh}
T {W 10: word line at VDDH well within the first write cycle} 1660 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MPASS W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l99 lab=wl}
C {lab_pin.sym} 1620 -370 0 1 {name=l100 lab=wlr}
C {lab_pin.sym} 1580 -400 0 0 {name=l101 lab=pass_gate}
C {lab_pin.sym} 1620 -400 0 1 {name=l102 lab=vss}
T {W 40: passes wlr up to 1.6 V with a 3.0 V gate,
sized for the 0.8 ns driver share of the access} 1660 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -250 0 0 {name=MD W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l103 lab=wl}
C {lab_pin.sym} 1620 -220 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1580 -250 0 0 {name=l105 lab=wl_off}
C {lab_pin.sym} 1620 -250 0 1 {name=l106 lab=vss}
T {W 10: gate at VDD only, which is enough to hold the idle row} 1660 -290 0 0 0.15 0.15 {}
T {Read select} 1600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MRP W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l108 lab=rsl}
C {lab_pin.sym} 1580 0 0 0 {name=l109 lab=rsl_up_n}
C {lab_pin.sym} 1620 0 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MRN W=80 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l111 lab=rsl}
C {lab_pin.sym} 1620 180 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1580 150 0 0 {name=l113 lab=rsl_dn}
C {lab_pin.sym} 1620 150 0 1 {name=l114 lab=vss}
T {W 80 in two fingers: 16 M2 currents (640 uA) drop
about 8 mV at fs_hot} 1660 110 0 0 0.15 0.15 {}
