v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {write_driver.sch} -400 -700 0 0 0.5 0.5 {}
T {Push-pull bit-line and source-line write driver} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=wr}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=din}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=bl}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=sl}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {Data and write enable} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -170 0 1 {name=l2 lab=din_n}
C {lab_pin.sym} -320 -200 0 0 {name=l3 lab=din}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l5 lab=din_n}
C {lab_pin.sym} -280 -70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l7 lab=din}
C {lab_pin.sym} -280 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l9 lab=write_foot}
C {lab_pin.sym} -280 80 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -320 50 0 0 {name=l11 lab=wr}
C {lab_pin.sym} -280 50 0 1 {name=l12 lab=vss}
T {Shared by both line gates, which never pull at once} -240 10 0 0 0.15 0.15 {}
T {Bit-line gates} 0 -680 0 0 0.3 0.3 {}
T {Each line gate is split into a pull-up node (PMOS gate) and a pull-down
node (NMOS gate) joined by a transmission gate. A falling edge reaches the
pull-down node first and a rising edge reaches the pull-up node first,
so every push-pull pair breaks before it makes.} 0 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l14 lab=bl_up_n}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=wr}
C {lab_pin.sym} 20 -500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l18 lab=bl_up_n}
C {lab_pin.sym} 180 -500 0 0 {name=l19 lab=din_n}
C {lab_pin.sym} 220 -500 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l21 lab=bl_up_n}
C {lab_pin.sym} 20 -320 0 1 {name=l22 lab=bl_dn}
C {lab_pin.sym} -20 -350 0 0 {name=l23 lab=vb_on_n}
C {lab_pin.sym} 20 -350 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l25 lab=bl_up_n}
C {lab_pin.sym} 220 -320 0 1 {name=l26 lab=bl_dn}
C {lab_pin.sym} 180 -350 0 0 {name=l27 lab=vb_on}
C {lab_pin.sym} 220 -350 0 1 {name=l28 lab=vdd}
T {Opens in read mode and closes only once the read-bias switch is off} 260 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=bl_dn}
C {lab_pin.sym} 20 -170 0 1 {name=l30 lab=write_foot}
C {lab_pin.sym} -20 -200 0 0 {name=l31 lab=din_n}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=bl_dn}
C {lab_pin.sym} 220 -170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l35 lab=rd}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=vss}
T {W 4: wins over MP2 while the gate pair opens} 260 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MP5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 10 0 1 {name=l38 lab=vb_on_n}
C {lab_pin.sym} -20 -20 0 0 {name=l39 lab=rd}
C {lab_pin.sym} 20 -20 0 1 {name=l40 lab=vdd}
T {W 4: lifts the 0.4 pF read-bias switch gate in about 1 ns} 60 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l41 lab=vb_on_n}
C {lab_pin.sym} 20 160 0 1 {name=l42 lab=bl_dn}
C {lab_pin.sym} -20 130 0 0 {name=l43 lab=rd}
C {lab_pin.sym} 20 130 0 1 {name=l44 lab=vss}
T {vb_on_n discharges through bl_dn, so the switch turns on after MBD is off} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 310 0 1 {name=l46 lab=vb_on}
C {lab_pin.sym} -20 280 0 0 {name=l47 lab=vb_on_n}
C {lab_pin.sym} 20 280 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MN7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l49 lab=vb_on}
C {lab_pin.sym} 20 410 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 380 0 0 {name=l51 lab=vb_on_n}
C {lab_pin.sym} 20 380 0 1 {name=l52 lab=vss}
T {Source-line gates} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l54 lab=sl_up_n}
C {lab_pin.sym} 580 -500 0 0 {name=l55 lab=wr}
C {lab_pin.sym} 620 -500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 -470 0 1 {name=l58 lab=sl_up_n}
C {lab_pin.sym} 780 -500 0 0 {name=l59 lab=din}
C {lab_pin.sym} 820 -500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MN9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l61 lab=sl_up_n}
C {lab_pin.sym} 620 -320 0 1 {name=l62 lab=sl_dn}
C {lab_pin.sym} 580 -350 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MP9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l65 lab=sl_up_n}
C {lab_pin.sym} 820 -320 0 1 {name=l66 lab=sl_dn}
C {lab_pin.sym} 780 -350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 -350 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l69 lab=sl_dn}
C {lab_pin.sym} 620 -170 0 1 {name=l70 lab=write_foot}
C {lab_pin.sym} 580 -200 0 0 {name=l71 lab=din}
C {lab_pin.sym} 620 -200 0 1 {name=l72 lab=vss}
T {Bit line} 1200 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=MBU W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 -520 0 1 {name=l74 lab=bl}
C {lab_pin.sym} 1180 -550 0 0 {name=l75 lab=bl_up_n}
C {lab_pin.sym} 1220 -550 0 1 {name=l76 lab=vdd}
T {W 20: 200 Ohm at ss_cold, against 450 Ohm in the write budget,
so AP to P keeps 240 uA at fs_hot where M1 is weakest} 1260 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MBD W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l77 lab=bl}
C {lab_pin.sym} 1220 -370 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l79 lab=bl_dn}
C {lab_pin.sym} 1220 -400 0 1 {name=l80 lab=vss}
T {W 8: matches the source-line pull-down for the P-to-AP write} 1260 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MVP W=120 L=0.35 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l81 lab=vb}
C {lab_pin.sym} 1220 -220 0 1 {name=l82 lab=bl}
C {lab_pin.sym} 1180 -250 0 0 {name=l83 lab=vb_on_n}
C {lab_pin.sym} 1220 -250 0 1 {name=l84 lab=vdd}
T {Low threshold, W 120: the gate sees only V_b (1.0 V) of drive.
A thin pfet_01v8 drops about 0.3 V at ss_cold, and this one
drops 13 mV or less for the column's three read currents (90 uA)} 1260 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MVN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l85 lab=bl}
C {lab_pin.sym} 1220 -70 0 1 {name=l86 lab=vb}
C {lab_pin.sym} 1180 -100 0 0 {name=l87 lab=vb_on}
C {lab_pin.sym} 1220 -100 0 1 {name=l88 lab=vss}
T {W 10: helps MVP at fast corners} 1260 -140 0 0 0.15 0.15 {}
T {Source line} 1800 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -550 0 0 {name=MSU W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -580 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 -520 0 1 {name=l90 lab=sl}
C {lab_pin.sym} 1780 -550 0 0 {name=l91 lab=sl_up_n}
C {lab_pin.sym} 1820 -550 0 1 {name=l92 lab=vdd}
T {W 20: same as the bit-line pull-up} 1860 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MSD W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l93 lab=sl}
C {lab_pin.sym} 1820 -370 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l95 lab=sl_dn}
C {lab_pin.sym} 1820 -400 0 1 {name=l96 lab=vss}
T {W 8: 130 Ohm at fs_hot, against 400 Ohm in the write budget.
Also the read-mode ground of sl, copied by read_bias} 1860 -440 0 0 0.15 0.15 {}
