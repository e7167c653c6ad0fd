v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {write_driver.sch} -400 -700 0 0 0.5 0.5 {}
T {Slew-limited bit-line and source-line write driver} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=wr}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=din}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=bl}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=sl}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {Data and read-mode inverters} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -210 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -240 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -180 0 1 {name=l2 lab=din_n}
C {lab_pin.sym} -320 -210 0 0 {name=l3 lab=din}
C {lab_pin.sym} -280 -210 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l5 lab=din_n}
C {lab_pin.sym} -280 -30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 -60 0 0 {name=l7 lab=din}
C {lab_pin.sym} -280 -60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 90 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 120 0 1 {name=l10 lab=rd_n}
C {lab_pin.sym} -320 90 0 0 {name=l11 lab=rd}
C {lab_pin.sym} -280 90 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=l13 lab=rd_n}
C {lab_pin.sym} -280 270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -320 240 0 0 {name=l15 lab=rd}
C {lab_pin.sym} -280 240 0 1 {name=l16 lab=vss}
T {Bit-line pull-up, a switched current mirror} 0 -680 0 0 0.3 0.3 {}
T {bl rises at a limited current, shared by the floating X nodes of the
unselected cells, so none of their junctions carries more than about
90 uA. The mirror node settles in under 1 ns and needs no pre-slew.} 0 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -510 0 1 {name=l18 lab=bl_up_n}
C {lab_pin.sym} 80 -540 0 0 {name=l19 lab=wr}
C {lab_pin.sym} 120 -540 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -390 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -420 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -360 0 1 {name=l22 lab=bl_up_n}
C {lab_pin.sym} 80 -390 0 0 {name=l23 lab=din_n}
C {lab_pin.sym} 120 -390 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MPBM W=20 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -210 0 1 {name=l26 lab=bl_up_n}
C {lab_pin.sym} 80 -240 0 0 {name=l27 lab=bl_up_n}
C {lab_pin.sym} 120 -240 0 1 {name=l28 lab=vdd}
T {Mirror input, 1:4 with MBU} 160 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -90 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l29 lab=bl_up_n}
C {lab_pin.sym} 120 -60 0 1 {name=l30 lab=bl_up_mid}
C {lab_pin.sym} 80 -90 0 0 {name=l31 lab=wr}
C {lab_pin.sym} 120 -90 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l33 lab=bl_up_mid}
C {lab_pin.sym} 120 90 0 1 {name=l34 lab=bl_up_tail}
C {lab_pin.sym} 80 60 0 0 {name=l35 lab=din_n}
C {lab_pin.sym} 120 60 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 210 0 0 {name=MNBT W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 180 0 1 {name=l37 lab=bl_up_tail}
C {lab_pin.sym} 120 240 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 80 210 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 120 210 0 1 {name=l40 lab=vss}
T {Gate at V_b, not VDD: 280 to 450 uA over the corners,
and still saturated at the 0.15 V that ss_cold leaves it} 160 170 0 0 0.15 0.15 {}
T {Bit-line current-limited pull-down} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -590 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -620 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 720 -560 0 1 {name=l42 lab=bl_slew_top}
C {lab_pin.sym} 680 -590 0 0 {name=l43 lab=rd}
C {lab_pin.sym} 720 -590 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l45 lab=bl_slew_top}
C {lab_pin.sym} 720 -410 0 1 {name=l46 lab=bl_slew}
C {lab_pin.sym} 680 -440 0 0 {name=l47 lab=wr}
C {lab_pin.sym} 720 -440 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -290 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -320 0 1 {name=l49 lab=bl_slew_top}
C {lab_pin.sym} 720 -260 0 1 {name=l50 lab=bl_slew}
C {lab_pin.sym} 680 -290 0 0 {name=l51 lab=din_n}
C {lab_pin.sym} 720 -290 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l53 lab=bl_slew}
C {lab_pin.sym} 720 -110 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 680 -140 0 0 {name=l55 lab=rd}
C {lab_pin.sym} 720 -140 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 10 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -20 0 1 {name=l57 lab=bl_slew}
C {lab_pin.sym} 720 40 0 1 {name=l58 lab=bl_slew_mid}
C {lab_pin.sym} 680 10 0 0 {name=l59 lab=wr}
C {lab_pin.sym} 720 10 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l61 lab=bl_slew_mid}
C {lab_pin.sym} 720 190 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l63 lab=din_n}
C {lab_pin.sym} 720 160 0 1 {name=l64 lab=vss}
T {Bit-line pull-down gate} 1200 -680 0 0 0.3 0.3 {}
T {bl_dn rises through a weak stack, and CBD holds it below threshold
while MBS is still pulling bl down, so MBD turns on once bl is low.} 1200 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -555 0 0 {name=MP8 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -585 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 -525 0 1 {name=l66 lab=bl_dn_top}
C {lab_pin.sym} 1280 -555 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 -555 0 1 {name=l68 lab=vdd}
T {About 10 uA} 1360 -595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -405 0 0 {name=MP9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -435 0 1 {name=l69 lab=bl_dn_top}
C {lab_pin.sym} 1320 -375 0 1 {name=l70 lab=bl_dn_mid}
C {lab_pin.sym} 1280 -405 0 0 {name=l71 lab=rd}
C {lab_pin.sym} 1320 -405 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -255 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -285 0 1 {name=l73 lab=bl_dn_mid}
C {lab_pin.sym} 1320 -225 0 1 {name=l74 lab=bl_dn}
C {lab_pin.sym} 1280 -255 0 0 {name=l75 lab=wr}
C {lab_pin.sym} 1320 -255 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -105 0 0 {name=MP11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -135 0 1 {name=l77 lab=bl_dn_mid}
C {lab_pin.sym} 1320 -75 0 1 {name=l78 lab=bl_dn}
C {lab_pin.sym} 1280 -105 0 0 {name=l79 lab=din_n}
C {lab_pin.sym} 1320 -105 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 45 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 15 0 1 {name=l81 lab=bl_dn}
C {lab_pin.sym} 1320 75 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1280 45 0 0 {name=l83 lab=rd}
C {lab_pin.sym} 1320 45 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 195 0 0 {name=MN9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 165 0 1 {name=l85 lab=bl_dn}
C {lab_pin.sym} 1320 225 0 1 {name=l86 lab=bl_dn_low}
C {lab_pin.sym} 1280 195 0 0 {name=l87 lab=wr}
C {lab_pin.sym} 1320 195 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 345 0 0 {name=MN10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 315 0 1 {name=l89 lab=bl_dn_low}
C {lab_pin.sym} 1320 375 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1280 345 0 0 {name=l91 lab=din_n}
C {lab_pin.sym} 1320 345 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 495 0 0 {name=CBD model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 465 0 1 {name=l93 lab=bl}
C {lab_pin.sym} 1300 525 0 1 {name=l94 lab=bl_dn}
T {Source-line pull-up, a switched current mirror} 1800 -680 0 0 0.3 0.3 {}
T {CSU adds a Miller term, because sl carries little load of its own.} 1800 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -570 0 0 {name=MP12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -600 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 -540 0 1 {name=l96 lab=sl_up_n}
C {lab_pin.sym} 1880 -570 0 0 {name=l97 lab=wr}
C {lab_pin.sym} 1920 -570 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -420 0 0 {name=MP13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -450 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1920 -390 0 1 {name=l100 lab=sl_up_n}
C {lab_pin.sym} 1880 -420 0 0 {name=l101 lab=din}
C {lab_pin.sym} 1920 -420 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -270 0 0 {name=MPSM W=20 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1920 -240 0 1 {name=l104 lab=sl_up_n}
C {lab_pin.sym} 1880 -270 0 0 {name=l105 lab=sl_up_n}
C {lab_pin.sym} 1920 -270 0 1 {name=l106 lab=vdd}
T {Mirror input, 1:4 with MSU} 1960 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MN11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 1 {name=l107 lab=sl_up_n}
C {lab_pin.sym} 1920 -90 0 1 {name=l108 lab=sl_up_mid}
C {lab_pin.sym} 1880 -120 0 0 {name=l109 lab=wr}
C {lab_pin.sym} 1920 -120 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 30 0 0 {name=MN12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 0 0 1 {name=l111 lab=sl_up_mid}
C {lab_pin.sym} 1920 60 0 1 {name=l112 lab=sl_up_tail}
C {lab_pin.sym} 1880 30 0 0 {name=l113 lab=din}
C {lab_pin.sym} 1920 30 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=MNST W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 150 0 1 {name=l115 lab=sl_up_tail}
C {lab_pin.sym} 1920 210 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1880 180 0 0 {name=l117 lab=vb}
C {lab_pin.sym} 1920 180 0 1 {name=l118 lab=vss}
T {Same as MNBT} 1960 140 0 0 0.15 0.15 {}
T {9.7 um square: sl rises at 1.22 V/ns at ff_hot,
under the 1.25 V/ns edge rule, and the write of 1
still reaches 255 uA at ss_cold within 5 ns} 1980 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 330 0 0 {name=CSU model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 1 {name=l119 lab=sl}
C {lab_pin.sym} 1900 360 0 1 {name=l120 lab=sl_up_n}
T {Source-line pull-down gates} 2400 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -590 0 0 {name=MP14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -620 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2520 -560 0 1 {name=l122 lab=sl_slew}
C {lab_pin.sym} 2480 -590 0 0 {name=l123 lab=wr}
C {lab_pin.sym} 2520 -590 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -440 0 0 {name=MP15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -470 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2520 -410 0 1 {name=l126 lab=sl_slew}
C {lab_pin.sym} 2480 -440 0 0 {name=l127 lab=din}
C {lab_pin.sym} 2520 -440 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -290 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -320 0 1 {name=l129 lab=sl_slew}
C {lab_pin.sym} 2520 -260 0 1 {name=l130 lab=sl_slew_mid}
C {lab_pin.sym} 2480 -290 0 0 {name=l131 lab=wr}
C {lab_pin.sym} 2520 -290 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -140 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l133 lab=sl_slew_mid}
C {lab_pin.sym} 2520 -110 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2480 -140 0 0 {name=l135 lab=din}
C {lab_pin.sym} 2520 -140 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 10 0 0 {name=MP16 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -20 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2520 40 0 1 {name=l138 lab=sl_dn_top}
C {lab_pin.sym} 2480 10 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2520 10 0 1 {name=l140 lab=vdd}
T {About 10 uA} 2560 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 160 0 0 {name=MP17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l141 lab=sl_dn_top}
C {lab_pin.sym} 2520 190 0 1 {name=l142 lab=sl_dn}
C {lab_pin.sym} 2480 160 0 0 {name=l143 lab=wr}
C {lab_pin.sym} 2520 160 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 310 0 0 {name=MP18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 280 0 1 {name=l145 lab=sl_dn_top}
C {lab_pin.sym} 2520 340 0 1 {name=l146 lab=sl_dn}
C {lab_pin.sym} 2480 310 0 0 {name=l147 lab=din}
C {lab_pin.sym} 2520 310 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 460 0 0 {name=MN15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l149 lab=sl_dn}
C {lab_pin.sym} 2520 490 0 1 {name=l150 lab=sl_dn_low}
C {lab_pin.sym} 2480 460 0 0 {name=l151 lab=wr}
C {lab_pin.sym} 2520 460 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 610 0 0 {name=MN16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 580 0 1 {name=l153 lab=sl_dn_low}
C {lab_pin.sym} 2520 640 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2480 610 0 0 {name=l155 lab=din}
C {lab_pin.sym} 2520 610 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 760 0 0 {name=CSD model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 730 0 1 {name=l157 lab=sl}
C {lab_pin.sym} 2500 790 0 1 {name=l158 lab=sl_dn}
T {Read-bias switch gates} 3000 -680 0 0 0.3 0.3 {}
T {At read-mode entry bl follows the slow rise of vb_on through MVN to
V_b, and MVP turns on under CVP after it. bl settles within 6 ns.} 3000 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -555 0 0 {name=MP19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -585 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3120 -525 0 1 {name=l160 lab=vb_on_n}
C {lab_pin.sym} 3080 -555 0 0 {name=l161 lab=rd}
C {lab_pin.sym} 3120 -555 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -405 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -435 0 1 {name=l163 lab=vb_on_n}
C {lab_pin.sym} 3120 -375 0 1 {name=l164 lab=vb_on_tail}
C {lab_pin.sym} 3080 -405 0 0 {name=l165 lab=rd}
C {lab_pin.sym} 3120 -405 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -255 0 0 {name=MN18 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -285 0 1 {name=l167 lab=vb_on_tail}
C {lab_pin.sym} 3120 -225 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 3080 -255 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3120 -255 0 1 {name=l170 lab=vss}
T {About 100 uA} 3160 -295 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -105 0 0 {name=CVP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -135 0 1 {name=l171 lab=bl}
C {lab_pin.sym} 3100 -75 0 1 {name=l172 lab=vb_on_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 45 0 0 {name=MP20 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 15 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 3120 75 0 1 {name=l174 lab=vb_on_top}
C {lab_pin.sym} 3080 45 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3120 45 0 1 {name=l176 lab=vdd}
T {About 5 uA into the gate of MVN} 3160 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 195 0 0 {name=MP21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 165 0 1 {name=l177 lab=vb_on_top}
C {lab_pin.sym} 3120 225 0 1 {name=l178 lab=vb_on}
C {lab_pin.sym} 3080 195 0 0 {name=l179 lab=rd_n}
C {lab_pin.sym} 3120 195 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 345 0 0 {name=MN19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 315 0 1 {name=l181 lab=vb_on}
C {lab_pin.sym} 3120 375 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3080 345 0 0 {name=l183 lab=rd_n}
C {lab_pin.sym} 3120 345 0 1 {name=l184 lab=vss}
T {Bit line} 3600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -590 0 0 {name=MBU W=80 L=0.2 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -620 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3720 -560 0 1 {name=l186 lab=bl}
C {lab_pin.sym} 3680 -590 0 0 {name=l187 lab=bl_up_n}
C {lab_pin.sym} 3720 -590 0 1 {name=l188 lab=vdd}
T {Four times the tail current while bl rises.
L 0.2 keeps the current from growing with Vds} 3760 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -425 0 0 {name=MBS W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -455 0 1 {name=l189 lab=bl}
C {lab_pin.sym} 3720 -395 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 3680 -425 0 0 {name=l191 lab=bl_slew}
C {lab_pin.sym} 3720 -425 0 1 {name=l192 lab=vss}
T {About 1 mA, so bl falls at under 1 V/ns} 3760 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -275 0 0 {name=MBD W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -305 0 1 {name=l193 lab=bl}
C {lab_pin.sym} 3720 -245 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3680 -275 0 0 {name=l195 lab=bl_dn}
C {lab_pin.sym} 3720 -275 0 1 {name=l196 lab=vss}
T {W 8: matches the source-line pull-down for the P-to-AP write} 3760 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -125 0 0 {name=MVP W=120 L=0.35 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 -155 0 1 {name=l197 lab=vb}
C {lab_pin.sym} 3720 -95 0 1 {name=l198 lab=bl}
C {lab_pin.sym} 3680 -125 0 0 {name=l199 lab=vb_on_n}
C {lab_pin.sym} 3720 -125 0 1 {name=l200 lab=vdd}
T {Low threshold, W 120: the gate sees only V_b (1.0 V) of drive.
A thin pfet_01v8 drops about 0.3 V at ss_cold, and this one
drops 13 mV or less for the column's three read currents (90 uA)} 3760 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 55 0 0 {name=MVN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 25 0 1 {name=l201 lab=bl}
C {lab_pin.sym} 3720 85 0 1 {name=l202 lab=vb}
C {lab_pin.sym} 3680 55 0 0 {name=l203 lab=vb_on}
C {lab_pin.sym} 3720 55 0 1 {name=l204 lab=vss}
T {Low threshold, W 10: follows vb_on up to V_b even at ss_cold,
and helps MVP at fast corners} 3760 15 0 0 0.15 0.15 {}
T {Source line} 4400 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -590 0 0 {name=MSU W=80 L=0.2 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -620 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 4520 -560 0 1 {name=l206 lab=sl}
C {lab_pin.sym} 4480 -590 0 0 {name=l207 lab=sl_up_n}
C {lab_pin.sym} 4520 -590 0 1 {name=l208 lab=vdd}
T {Same as MBU} 4560 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -440 0 0 {name=MSS W=0.84 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -470 0 1 {name=l209 lab=sl}
C {lab_pin.sym} 4520 -410 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 4480 -440 0 0 {name=l211 lab=sl_slew}
C {lab_pin.sym} 4520 -440 0 1 {name=l212 lab=vss}
T {About 90 uA against the Miller term of CSU,
so sl falls at 0.3 to 0.5 V/ns} 4560 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -290 0 0 {name=MSD W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -320 0 1 {name=l213 lab=sl}
C {lab_pin.sym} 4520 -260 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 4480 -290 0 0 {name=l215 lab=sl_dn}
C {lab_pin.sym} 4520 -290 0 1 {name=l216 lab=vss}
T {W 8: 130 Ohm at fs_hot, against 400 Ohm in the write budget.
Also the read-mode ground of sl, copied by read_bias} 4560 -330 0 0 0.15 0.15 {}
