v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {read_core.sch} -400 -1500 0 0 0.5 0.5 {}
T {Bottom slice of one column: sense amplifier, reference rows, storage rows 0 and 1} -400 -1470 0 0 0.3 0.3 {}
C {storage_cell.sym} 600 -1200 0 0 {name=x1}
T {Storage row 1, in the tile above row 0} 660 -1160 0 0 0.15 0.15 {}
N 540 -1180 100 -1180 {}
N 540 -1140 100 -1140 {}
N 540 -1100 100 -1100 {}
N 540 -1160 480 -1160 {}
N 540 -1120 440 -1120 {}
C {lab_pin.sym} 540 -1080 0 0 {name=l_x1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1010 0 0 {name=ML1A W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -1010 260 -980 {}
N 220 -1010 220 -980 {}
N 220 -980 260 -980 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -1010 0 0 {name=ML1B W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 -1010 340 -980 {}
N 300 -1010 300 -980 {}
N 300 -980 340 -980 {}
N 260 -980 340 -980 {}
C {lab_pin.sym} 340 -980 0 1 {name=l_x1_off lab=vss}
N 260 -1040 340 -1040 {}
N 340 -1040 400 -1040 {}
T {Off fingers of row 1, each a storage M2 finger (W 3, L 1.5):
every storage row puts two such drains on rlr to match rl} -330 -1030 0 0 0.15 0.15 {}
C {storage_cell.sym} 600 -920 0 0 {name=x0}
T {Storage row 0, above the reference rows} 660 -880 0 0 0.15 0.15 {}
N 540 -900 100 -900 {}
N 540 -860 100 -860 {}
N 540 -820 100 -820 {}
N 540 -880 480 -880 {}
N 540 -840 440 -840 {}
C {lab_pin.sym} 540 -800 0 0 {name=l_x0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -730 0 0 {name=ML0A W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -730 260 -700 {}
N 220 -730 220 -700 {}
N 220 -700 260 -700 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -730 0 0 {name=ML0B W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 -730 340 -700 {}
N 300 -730 300 -700 {}
N 300 -700 340 -700 {}
N 260 -700 340 -700 {}
C {lab_pin.sym} 340 -700 0 1 {name=l_x0_off lab=vss}
N 260 -760 340 -760 {}
N 340 -760 400 -760 {}
T {Off fingers of row 0, each a storage M2 finger (W 3, L 1.5):
every storage row puts two such drains on rlr to match rl} -330 -750 0 0 0.15 0.15 {}
C {reference_cell.sym} 600 -640 0 0 {name=xp}
T {P reference (row 16), one finger of a storage M2 on rlr} 660 -600 0 0 0.15 0.15 {}
N 540 -620 100 -620 {}
N 540 -580 100 -580 {}
N 540 -540 100 -540 {}
N 540 -600 480 -600 {}
N 540 -560 400 -560 {}
C {lab_pin.sym} 540 -520 0 0 {name=l_xp lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -450 0 0 {name=MLPA W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 -450 180 -420 {}
N 140 -450 140 -420 {}
N 140 -420 180 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -450 0 0 {name=MLPB W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -450 260 -420 {}
N 220 -450 220 -420 {}
N 220 -420 260 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -450 0 0 {name=MLPC W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 -450 340 -420 {}
N 300 -450 300 -420 {}
N 300 -420 340 -420 {}
N 180 -420 340 -420 {}
C {lab_pin.sym} 340 -420 0 1 {name=l_xp_off lab=vss}
N 340 -480 400 -480 {}
N 180 -480 180 -500 {}
N 260 -480 260 -500 {}
N 180 -500 260 -500 {}
N 260 -500 440 -500 {}
T {Off fingers of the P row, storage M2 fingers: two on rl and
one beside the reference on rlr, so each line gets two drains} -330 -470 0 0 0.15 0.15 {}
C {reference_cell.sym} 600 -360 0 0 {name=xap}
T {AP reference (row 17), next to the sense amplifier} 660 -320 0 0 0.15 0.15 {}
N 540 -340 100 -340 {}
N 540 -300 100 -300 {}
N 540 -260 100 -260 {}
N 540 -320 480 -320 {}
N 540 -280 400 -280 {}
C {lab_pin.sym} 540 -240 0 0 {name=l_xap lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -170 0 0 {name=MLAPA W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 -170 180 -140 {}
N 140 -170 140 -140 {}
N 140 -140 180 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -170 0 0 {name=MLAPB W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -170 260 -140 {}
N 220 -170 220 -140 {}
N 220 -140 260 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -170 0 0 {name=MLAPC W=3 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 -170 340 -140 {}
N 300 -170 300 -140 {}
N 300 -140 340 -140 {}
N 180 -140 340 -140 {}
C {lab_pin.sym} 340 -140 0 1 {name=l_xap_off lab=vss}
N 340 -200 400 -200 {}
N 180 -200 180 -220 {}
N 260 -200 260 -220 {}
N 180 -220 260 -220 {}
N 260 -220 440 -220 {}
T {Off fingers of the AP row, storage M2 fingers: two on rl and
one beside the reference on rlr, so each line gets two drains} -330 -190 0 0 0.15 0.15 {}
C {sense_amp.sym} 600 -80 0 0 {name=xsense}
T {Sense amplifier, folded to the column pitch below the reference rows} 660 -40 0 0 0.15 0.15 {}
N 540 -60 440 -60 {}
N 540 -40 400 -40 {}
N 540 -20 100 -20 {}
N 540 0 100 0 {}
N 540 20 100 20 {}
C {lab_pin.sym} 540 40 0 0 {name=l_vdd lab=vdd}
C {lab_pin.sym} 540 60 0 0 {name=l_vss lab=vss}
N 480 -1260 480 -320 {}
N 440 -1260 440 -60 {}
N 400 -1260 400 -40 {}
T {rl, rlr and sl run on up the column} 500 -1300 0 0 0.15 0.15 {}
T {bl runs through the slice on metal5. The junctions
between bl and each X are bench models in the column} 640 -1345 0 0 0.15 0.15 {}
C {iopin.sym} 440 -1260 3 0 {name=p1 lab=rl}
C {iopin.sym} 400 -1260 3 0 {name=p2 lab=rlr}
C {iopin.sym} 100 -900 2 0 {name=p3 lab=x0}
C {iopin.sym} 100 -1180 2 0 {name=p4 lab=x1}
C {iopin.sym} 100 -620 2 0 {name=p5 lab=xp}
C {iopin.sym} 100 -340 2 0 {name=p6 lab=xap}
C {iopin.sym} 480 -1260 3 0 {name=p7 lab=sl}
C {ipin.sym} 100 -860 0 0 {name=p8 lab=wl0}
C {ipin.sym} 100 -1140 0 0 {name=p9 lab=wl1}
C {ipin.sym} 100 -580 0 0 {name=p10 lab=wlp}
C {ipin.sym} 100 -300 0 0 {name=p11 lab=wlap}
C {iopin.sym} 100 -820 2 0 {name=p12 lab=rsl0}
C {iopin.sym} 100 -1100 2 0 {name=p13 lab=rsl1}
C {iopin.sym} 100 -540 2 0 {name=p14 lab=rslp}
C {iopin.sym} 100 -260 2 0 {name=p15 lab=rslap}
C {ipin.sym} 100 -20 0 0 {name=p16 lab=rd}
C {ipin.sym} 100 0 0 0 {name=p17 lab=se}
C {opin.sym} 100 20 2 0 {name=p18 lab=dout}
C {iopin.sym} 100 60 0 0 {name=p19 lab=vdd}
C {iopin.sym} 100 90 0 0 {name=p20 lab=vss}
C {iopin.sym} 600 -1330 0 0 {name=p21 lab=bl}
