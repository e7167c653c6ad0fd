v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {read_bias.sch} -400 -1200 0 0 0.5 0.5 {}
T {Read word-line level from the bench read current} -400 -1160 0 0 0.3 0.3 {}
C {iopin.sym} -360 -1080 0 0 {name=p1 lab=ird}
C {ipin.sym} -360 -1050 0 0 {name=p2 lab=rd}
C {iopin.sym} -360 -1020 0 0 {name=p3 lab=wlr}
C {iopin.sym} -360 -990 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -960 0 0 {name=p5 lab=vddh}
C {iopin.sym} -360 -930 0 0 {name=p6 lab=vss}
T {Input mirror and NMOS units, low-voltage cascodes} -100 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 20 -510 0 0 {name=RN W=0.5 L=30 model=res_generic_po spiceprefix=X mult=1}
T {About 0.17 V at I_rd, so the
main devices stay saturated} 130 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=MIC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {Cascode, lvt and
twice as wide} 130 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=MI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Input diode. L 0.5 keeps ird
quick when the seven units
switch on} 130 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=MNUC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {Unit cascode,
as MIC} 530 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -330 0 0 {name=MNU W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Unit, on in
every mode} 530 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -510 0 0 {name=MSWN W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {Drain switch, so the
mirror gates stay put} 930 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -420 0 0 {name=MNSC W=2 L=0.5 nf=1 mult=7 model=nfet_01v8_lvt spiceprefix=X}
T {Cascodes of the
seven units} 930 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -330 0 0 {name=MNS W=1 L=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
T {Seven units, read
mode only} 930 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -540 0 1 {name=l1 lab=ird}
N 20 -480 20 -465 {}
N 20 -465 20 -450 {}
C {lab_pin.sym} -20 -420 0 0 {name=l2 lab=ird}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=vss}
N 20 -390 20 -360 {}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=vss}
N 20 -465 -60 -465 {}
N -60 -465 -60 -345 {}
N -60 -345 -20 -345 {}
N -20 -345 -20 -330 {}
N -20 -345 380 -345 {}
N 380 -345 380 -330 {}
N 380 -345 780 -345 {}
N 780 -345 780 -330 {}
C {lab_pin.sym} 380 -420 0 0 {name=l6 lab=ird}
C {lab_pin.sym} 420 -420 0 1 {name=l7 lab=vss}
N 420 -390 420 -360 {}
C {lab_pin.sym} 420 -330 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 -510 0 0 {name=l10 lab=rd}
C {lab_pin.sym} 820 -510 0 1 {name=l11 lab=vss}
N 820 -480 820 -450 {}
C {lab_pin.sym} 780 -420 0 0 {name=l12 lab=ird}
C {lab_pin.sym} 820 -420 0 1 {name=l13 lab=vss}
N 820 -390 820 -360 {}
C {lab_pin.sym} 820 -330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l15 lab=vss}
T {PMOS diode, eight units} 1220 -1160 0 0 0.3 0.3 {}
T {Output, 31 units into the replica} 2020 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -970 0 0 {name=MPDU W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Unit, on in every mode. L 1, so
the diode settles soon after
entry, with a cascode to hold
the ratio} 1430 -990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -880 0 0 {name=MPDUC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Cascode, twice
as wide} 1430 -900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1320 -790 0 0 {name=RPU W=0.5 L=35 model=res_generic_po spiceprefix=X mult=1}
T {Cascode bias, about
0.2 V in read mode} 1430 -810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -970 0 0 {name=MPDS W=8 L=1 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
T {Seven units, always
connected, so no switch
stands in the diode} 1830 -990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -880 0 0 {name=MPDSC W=16 L=1 nf=2 mult=7 model=pfet_01v8_lvt spiceprefix=X}
T {Their cascodes} 1830 -900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1720 -790 0 0 {name=RPS W=3.5 L=35 model=res_generic_po spiceprefix=X mult=1}
T {Seven times
RPU's width} 1830 -810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -970 0 0 {name=MPOU W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Unit, on in
every mode} 2230 -990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -880 0 0 {name=MPOUC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Unit cascode} 2230 -900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -970 0 0 {name=MPOS W=8 L=1 nf=1 mult=30 model=pfet_01v8_lvt spiceprefix=X}
T {30 units, read
mode only} 2630 -990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -880 0 0 {name=MPOSC W=16 L=1 nf=2 mult=30 model=pfet_01v8_lvt spiceprefix=X}
T {Their cascodes} 2630 -900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -790 0 0 {name=MSWO W=800 L=0.15 nf=80 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {hvt, so it leaks about 20 nA
at ff_hot. Wide, so the
cascode stays saturated} 2630 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -1000 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1320 -970 0 1 {name=l17 lab=vdd}
N 1320 -940 1320 -910 {}
C {lab_pin.sym} 1320 -880 0 1 {name=l18 lab=vdd}
N 1280 -970 1280 -1040 {}
N 1280 -880 1280 -925 {}
C {lab_pin.sym} 1720 -1000 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1720 -970 0 1 {name=l20 lab=vdd}
N 1720 -940 1720 -910 {}
C {lab_pin.sym} 1720 -880 0 1 {name=l21 lab=vdd}
N 1680 -970 1680 -1040 {}
N 1680 -880 1680 -925 {}
C {lab_pin.sym} 2120 -1000 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2120 -970 0 1 {name=l23 lab=vdd}
N 2120 -940 2120 -910 {}
C {lab_pin.sym} 2120 -880 0 1 {name=l24 lab=vdd}
N 2080 -970 2080 -1040 {}
N 2080 -880 2080 -925 {}
C {lab_pin.sym} 2520 -1000 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2520 -970 0 1 {name=l26 lab=vdd}
N 2520 -940 2520 -910 {}
C {lab_pin.sym} 2520 -880 0 1 {name=l27 lab=vdd}
N 2480 -970 2480 -1040 {}
N 2480 -880 2480 -925 {}
N 1320 -850 1320 -835 {}
N 1320 -835 1320 -820 {}
N 1720 -850 1720 -835 {}
N 1720 -835 1720 -820 {}
N 1320 -835 1720 -835 {}
N 1720 -835 1780 -835 {}
N 1780 -835 1780 -1040 {}
N 1280 -1040 1680 -1040 {}
N 1680 -1040 1780 -1040 {}
N 1780 -1040 2080 -1040 {}
N 2080 -1040 2480 -1040 {}
N 1320 -760 1320 -700 {}
N 1720 -760 1720 -700 {}
N 420 -450 420 -700 {}
N 820 -540 820 -700 {}
N 420 -700 820 -700 {}
N 820 -700 1320 -700 {}
N 1320 -700 1720 -700 {}
N 1720 -700 1840 -700 {}
N 1840 -700 1840 -925 {}
N 1280 -925 1680 -925 {}
N 1680 -925 1840 -925 {}
N 1840 -925 2080 -925 {}
N 2080 -925 2480 -925 {}
C {lab_pin.sym} 2120 -850 0 1 {name=l28 lab=wlr}
N 2520 -850 2520 -820 {}
C {lab_pin.sym} 2520 -760 0 1 {name=l29 lab=wlr}
C {lab_pin.sym} 2520 -790 0 1 {name=l30 lab=vdd}
T {Replica of 31 selected cells} 2940 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 3020 -620 0 0 {name=RDU W=2 L=83.2 model=res_generic_po spiceprefix=X mult=1}
T {30 times RDS, so both
replica drains sit
below wlr alike} 3130 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -530 0 0 {name=MREPU W=9 L=0.8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {One M1, on in
every mode} 3130 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -440 0 0 {name=MSLU W=2.67 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {A third of the write
driver's sl pull-down,
one cell's share} 3130 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3420 -620 0 0 {name=RDS W=2 L=2.77 model=res_generic_po spiceprefix=X mult=1}
T {A thirtieth
of RDU} 3530 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -530 0 0 {name=MREPS W=9 L=0.8 nf=2 mult=30 model=nfet_g5v0d10v5 spiceprefix=X}
T {M1 times 30 at the
same current density} 3530 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -440 0 0 {name=MSLS W=8 L=0.15 nf=2 mult=10 model=nfet_01v8 spiceprefix=X}
T {The sl pull-down times
10, for 30 cells at a
third each} 3530 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -620 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF decoupling} 3910 -640 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -650 0 1 {name=l31 lab=wlr}
N 3020 -590 3020 -560 {}
C {lab_pin.sym} 2980 -530 0 0 {name=l32 lab=wlr}
C {lab_pin.sym} 3020 -530 0 1 {name=l33 lab=vss}
N 3020 -500 3020 -470 {}
C {lab_pin.sym} 3020 -440 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3020 -410 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3420 -650 0 1 {name=l36 lab=wlr}
N 3420 -590 3420 -560 {}
C {lab_pin.sym} 3380 -530 0 0 {name=l37 lab=wlr}
C {lab_pin.sym} 3420 -530 0 1 {name=l38 lab=vss}
N 3420 -500 3420 -470 {}
C {lab_pin.sym} 3420 -440 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3420 -410 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2980 -440 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 3800 -650 0 1 {name=l42 lab=wlr}
C {lab_pin.sym} 3800 -590 0 1 {name=l43 lab=vss}
T {Controls} 2070 -380 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_4.sym} 2150 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {inv_4, because rd_n drives
the 800 um output switch} 2110 -260 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2b_4.sym} 2800 -260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {MSLS turns on with rd and off only once
rd_n is high, after MSWO, so that wlr
does not rise at exit. _4 for the
160 um of MSLS gate} 2740 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2110 -300 0 0 {name=l44 lab=rd}
C {lab_pin.sym} 2740 -280 0 0 {name=l45 lab=rd}
N 2190 -300 2420 -300 {}
N 2420 -300 2420 -790 {}
N 2420 -790 2480 -790 {}
N 2420 -300 2420 -240 {}
N 2420 -240 2740 -240 {}
N 2860 -260 3340 -260 {}
N 3340 -260 3340 -440 {}
N 3340 -440 3380 -440 {}
