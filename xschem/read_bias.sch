v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {read_bias.sch} -400 -900 0 0 0.5 0.5 {}
T {Read word-line level from the bench read current} -400 -870 0 0 0.3 0.3 {}
T {Controls} -400 -520 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_4.sym} -300 -460 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -460 0 0 {name=l1 lab=rd}
C {lab_pin.sym} -260 -460 0 1 {name=l2 lab=rd_n}
T {inv_4, because rd_n drives the 800 um output switch} -340 -430 0 0 0.15 0.15 {}
T {Input mirror, low-voltage cascode} -100 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -760 0 0 {name=RN W=0.5 L=30 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -790 0 1 {name=l3 lab=ird}
C {lab_pin.sym} 0 -730 0 1 {name=l4 lab=ng}
T {About 0.17 V at I_rd, so the
main devices stay saturated} 40 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -660 0 0 {name=MIC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 lab=ng}
C {lab_pin.sym} 20 -630 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 20 -660 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -660 0 0 {name=l8 lab=ird}
T {Cascode, lvt and twice as wide} 60 -680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 20 -530 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -560 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -560 0 0 {name=l12 lab=ng}
T {Input diode. L 0.5 keeps ird quick
when the seven units switch on} 60 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MNU W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l13 lab=n2u}
C {lab_pin.sym} 320 -530 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 -560 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 -560 0 0 {name=l16 lab=ng}
T {Unit, on in every mode} 360 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -660 0 0 {name=MNUC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l17 lab=pc}
C {lab_pin.sym} 320 -630 0 1 {name=l18 lab=n2u}
C {lab_pin.sym} 320 -660 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 -660 0 0 {name=l20 lab=ird}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=MNS W=1 L=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l21 lab=n2s}
C {lab_pin.sym} 620 -530 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 620 -560 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 -560 0 0 {name=l24 lab=ng}
T {Seven units, read mode only} 660 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -660 0 0 {name=MNSC W=2 L=0.5 nf=1 mult=7 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l25 lab=dns}
C {lab_pin.sym} 620 -630 0 1 {name=l26 lab=n2s}
C {lab_pin.sym} 620 -660 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 -660 0 0 {name=l28 lab=ird}
C {sky130_fd_pr/nfet_01v8.sym} 600 -760 0 0 {name=MSWN W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=l29 lab=pc}
C {lab_pin.sym} 620 -730 0 1 {name=l30 lab=dns}
C {lab_pin.sym} 620 -760 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 -760 0 0 {name=l32 lab=rd}
T {Drain switch, so the mirror
gates stay put} 660 -780 0 0 0.15 0.15 {}
T {PMOS diode, eight units} 1000 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -920 0 0 {name=MPDU W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -950 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 -890 0 1 {name=l34 lab=p1u}
C {lab_pin.sym} 1120 -920 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 -920 0 0 {name=l36 lab=pg}
T {Unit, on in every mode. L 1, so the
diode settles soon after entry, with a
cascode to hold the ratio} 1160 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -820 0 0 {name=MPDUC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -850 0 1 {name=l37 lab=p1u}
C {lab_pin.sym} 1120 -790 0 1 {name=l38 lab=pg}
C {lab_pin.sym} 1120 -820 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1080 -820 0 0 {name=l40 lab=pc}
T {Cascode} 1160 -840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 -720 0 0 {name=RPU W=0.5 L=35 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -750 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 1100 -690 0 1 {name=l42 lab=pc}
T {Cascode bias, about 0.2 V in read mode} 1140 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -920 0 0 {name=MPDS W=8 L=1 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -950 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -890 0 1 {name=l44 lab=p1s}
C {lab_pin.sym} 1520 -920 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -920 0 0 {name=l46 lab=pg}
T {Seven units, always connected,
so no switch stands in the diode} 1560 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -820 0 0 {name=MPDSC W=16 L=1 nf=2 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -850 0 1 {name=l47 lab=p1s}
C {lab_pin.sym} 1520 -790 0 1 {name=l48 lab=pg}
C {lab_pin.sym} 1520 -820 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 -820 0 0 {name=l50 lab=pc}
C {sky130_fd_pr/res_generic_po.sym} 1500 -720 0 0 {name=RPS W=3.5 L=35 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -750 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 1500 -690 0 1 {name=l52 lab=pc}
T {Seven times RPU's width} 1540 -730 0 0 0.15 0.15 {}
T {Output, 31 units into the replica} 1900 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -920 0 0 {name=MPOU W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -950 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 -890 0 1 {name=l54 lab=p2u}
C {lab_pin.sym} 2020 -920 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 -920 0 0 {name=l56 lab=pg}
T {Unit, on in every mode} 2060 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -820 0 0 {name=MPOUC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -850 0 1 {name=l57 lab=p2u}
C {lab_pin.sym} 2020 -790 0 1 {name=l58 lab=wlr}
C {lab_pin.sym} 2020 -820 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 -820 0 0 {name=l60 lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -920 0 0 {name=MPOS W=8 L=1 nf=1 mult=30 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -950 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2420 -890 0 1 {name=l62 lab=p2s}
C {lab_pin.sym} 2420 -920 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2380 -920 0 0 {name=l64 lab=pg}
T {30 units, read mode only} 2460 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -820 0 0 {name=MPOSC W=16 L=1 nf=2 mult=30 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -850 0 1 {name=l65 lab=p2s}
C {lab_pin.sym} 2420 -790 0 1 {name=l66 lab=os}
C {lab_pin.sym} 2420 -820 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2380 -820 0 0 {name=l68 lab=pc}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -720 0 0 {name=MSWO W=800 L=0.15 nf=80 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 -750 0 1 {name=l69 lab=os}
C {lab_pin.sym} 2420 -690 0 1 {name=l70 lab=wlr}
C {lab_pin.sym} 2420 -720 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2380 -720 0 0 {name=l72 lab=rd_n}
T {hvt, so it leaks about 20 nA at ff_hot.
Wide, so the cascode stays saturated} 2460 -740 0 0 0.15 0.15 {}
T {Replica of 31 selected cells} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 -480 0 0 {name=RDU W=2 L=83.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -510 0 1 {name=l73 lab=wlr}
C {lab_pin.sym} 1100 -450 0 1 {name=l74 lab=rep_drain_u}
T {30 times RDS, so both replica
drains sit below wlr alike} 1140 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -380 0 0 {name=MREPU W=9 L=0.8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l75 lab=rep_drain_u}
C {lab_pin.sym} 1120 -350 0 1 {name=l76 lab=rep_src_u}
C {lab_pin.sym} 1120 -380 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1080 -380 0 0 {name=l78 lab=wlr}
T {One M1, on in every mode} 1160 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=MSLU W=2.67 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l79 lab=rep_src_u}
C {lab_pin.sym} 1120 -250 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1080 -280 0 0 {name=l82 lab=vdd}
T {A third of the write driver's
sl pull-down, one cell's share} 1160 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1600 -480 0 0 {name=RDS W=2 L=2.77 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -510 0 1 {name=l83 lab=wlr}
C {lab_pin.sym} 1600 -450 0 1 {name=l84 lab=rep_drain_s}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -380 0 0 {name=MREPS W=9 L=0.8 nf=2 mult=30 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l85 lab=rep_drain_s}
C {lab_pin.sym} 1620 -350 0 1 {name=l86 lab=rep_src_s}
C {lab_pin.sym} 1620 -380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 -380 0 0 {name=l88 lab=wlr}
T {M1 times 30 at the same current density} 1660 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=MSLS W=8 L=0.15 nf=2 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 1 {name=l89 lab=rep_src_s}
C {lab_pin.sym} 1620 -250 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1620 -280 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 -280 0 0 {name=l92 lab=rd}
T {The sl pull-down times 10, for
30 cells at a third each} 1660 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -380 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -410 0 1 {name=l93 lab=wlr}
C {lab_pin.sym} 2100 -350 0 1 {name=l94 lab=vss}
T {0.8 pF decoupling} 2140 -390 0 0 0.15 0.15 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=ird}
C {ipin.sym} -400 -770 0 0 {name=p2 lab=rd}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=wlr}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=vss}
