v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {wordline_driver_ref.sch} -400 -700 0 0 0.5 0.5 {}
T {Reference-row word-line and read-select driver} -400 -670 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=wl_on}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=rsl_on}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=wlr}
C {opin.sym} -400 -480 0 0 {name=p5 lab=wl}
C {opin.sym} -400 -450 0 0 {name=p6 lab=rsl}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vddh}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
T {Decode} -400 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} -300 -340 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -340 0 0 {name=l1 lab=wl_on}
C {lab_pin.sym} -260 -340 0 1 {name=l2 lab=row_on}
C {sky130_stdcells/inv_2.sym} -300 -220 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -220 0 0 {name=l3 lab=rd}
C {lab_pin.sym} -260 -220 0 1 {name=l4 lab=rd_n}
C {sky130_stdcells/nand2_2.sym} 0 -220 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -240 0 0 {name=l5 lab=row_on}
C {lab_pin.sym} -60 -200 0 0 {name=l6 lab=rd_n}
C {lab_pin.sym} 60 -220 0 1 {name=l7 lab=up_n}
C {sky130_stdcells/nand2_2.sym} 0 -100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -120 0 0 {name=l8 lab=row_on}
C {lab_pin.sym} -60 -80 0 0 {name=l9 lab=rd}
C {lab_pin.sym} 60 -100 0 1 {name=l10 lab=pass_n}
C {sky130_stdcells/dlygate4sd1_1.sym} -300 20 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 20 0 0 {name=l11 lab=row_on}
C {lab_pin.sym} -260 20 0 1 {name=l12 lab=row_on_delay}
C {sky130_stdcells/dlygate4sd1_1.sym} -300 120 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 120 0 0 {name=l13 lab=row_on_delay}
C {lab_pin.sym} -260 120 0 1 {name=l14 lab=row_on_late}
C {sky130_stdcells/nor2_4.sym} 0 20 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 0 0 0 {name=l15 lab=row_on}
C {lab_pin.sym} -60 40 0 0 {name=l16 lab=row_on_late}
C {lab_pin.sym} 60 20 0 1 {name=l17 lab=wl_off}
T {The pull-down waits for row_on delayed twice, so it turns on
only after the pass device is off. Otherwise it would pull wlr,
which every row and both reference rows share.} -400 180 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_4.sym} 0 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 280 0 0 {name=l18 lab=rsl_on}
C {lab_pin.sym} -60 320 0 0 {name=l19 lab=rd_n}
C {lab_pin.sym} 60 300 0 1 {name=l20 lab=rsl_dn}
T {Write level shifter} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -580 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -610 0 1 {name=l21 lab=up_hn}
C {lab_pin.sym} 600 -580 0 0 {name=l22 lab=row_on}
C {lab_pin.sym} 640 -550 0 1 {name=l23 lab=up_stack}
C {lab_pin.sym} 640 -580 0 1 {name=l24 lab=vss}
T {M1, M2 W 8: a 1.62 V gate must overpower M4 at ss_cold} 680 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -430 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -460 0 1 {name=l25 lab=up_stack}
C {lab_pin.sym} 600 -430 0 0 {name=l26 lab=rd_n}
C {lab_pin.sym} 640 -400 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 640 -430 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -280 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -310 0 1 {name=l29 lab=up_h}
C {lab_pin.sym} 600 -280 0 0 {name=l30 lab=up_n}
C {lab_pin.sym} 640 -250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -580 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -610 0 1 {name=l33 lab=vddh}
C {lab_pin.sym} 900 -580 0 0 {name=l34 lab=up_h}
C {lab_pin.sym} 940 -550 0 1 {name=l35 lab=up_hn}
C {lab_pin.sym} 940 -580 0 1 {name=l36 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -430 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -460 0 1 {name=l37 lab=vddh}
C {lab_pin.sym} 900 -430 0 0 {name=l38 lab=up_hn}
C {lab_pin.sym} 940 -400 0 1 {name=l39 lab=up_h}
C {lab_pin.sym} 940 -430 0 1 {name=l40 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -580 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 -610 0 1 {name=l41 lab=vddh}
C {lab_pin.sym} 1200 -580 0 0 {name=l42 lab=up_h}
C {lab_pin.sym} 1240 -550 0 1 {name=l43 lab=pull_up_n}
C {lab_pin.sym} 1240 -580 0 1 {name=l44 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -430 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 -460 0 1 {name=l45 lab=pull_up_n}
C {lab_pin.sym} 1200 -430 0 0 {name=l46 lab=up_h}
C {lab_pin.sym} 1240 -400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1240 -430 0 1 {name=l48 lab=vss}
T {Read level shifter} 600 -130 0 0 0.3 0.3 {}
T {row_on drives the stack directly, and rd is static
during reads, to keep a gate delay out of the access} 600 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=M8 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l49 lab=pass_hn}
C {lab_pin.sym} 600 0 0 0 {name=l50 lab=row_on}
C {lab_pin.sym} 640 30 0 1 {name=l51 lab=pass_stack}
C {lab_pin.sym} 640 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 150 0 0 {name=M9 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 120 0 1 {name=l53 lab=pass_stack}
C {lab_pin.sym} 600 150 0 0 {name=l54 lab=rd}
C {lab_pin.sym} 640 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 300 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l57 lab=pass_h}
C {lab_pin.sym} 600 300 0 0 {name=l58 lab=pass_n}
C {lab_pin.sym} 640 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 0 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l61 lab=vddh}
C {lab_pin.sym} 900 0 0 0 {name=l62 lab=pass_h}
C {lab_pin.sym} 940 30 0 1 {name=l63 lab=pass_hn}
C {lab_pin.sym} 940 0 0 1 {name=l64 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 150 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 120 0 1 {name=l65 lab=vddh}
C {lab_pin.sym} 900 150 0 0 {name=l66 lab=pass_hn}
C {lab_pin.sym} 940 180 0 1 {name=l67 lab=pass_h}
C {lab_pin.sym} 940 150 0 1 {name=l68 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 0 0 0 {name=M13 W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l69 lab=vddh}
C {lab_pin.sym} 1200 0 0 0 {name=l70 lab=pass_hn}
C {lab_pin.sym} 1240 30 0 1 {name=l71 lab=pass_gate}
C {lab_pin.sym} 1240 0 0 1 {name=l72 lab=vddh}
T {W 12: driven from the fast falling side of the shifter} 1280 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 150 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 120 0 1 {name=l73 lab=pass_gate}
C {lab_pin.sym} 1200 150 0 0 {name=l74 lab=pass_hn}
C {lab_pin.sym} 1240 180 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1240 150 0 1 {name=l76 lab=vss}
T {Word line} 1600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -580 0 0 {name=M15 W=10 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 -610 0 1 {name=l77 lab=vddh}
C {lab_pin.sym} 1600 -580 0 0 {name=l78 lab=pull_up_n}
C {lab_pin.sym} 1640 -550 0 1 {name=l79 lab=wl}
C {lab_pin.sym} 1640 -580 0 1 {name=l80 lab=vddh}
T {W 10: word line at VDDH well within the first write cycle} 1680 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -430 0 0 {name=M16 W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 -460 0 1 {name=l81 lab=wl}
C {lab_pin.sym} 1600 -430 0 0 {name=l82 lab=pass_gate}
C {lab_pin.sym} 1640 -400 0 1 {name=l83 lab=wlr}
C {lab_pin.sym} 1640 -430 0 1 {name=l84 lab=vss}
T {W 40: passes wlr up to 1.6 V with a 3.0 V gate,
sized for the 0.8 ns driver share of the access} 1680 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -280 0 0 {name=M17 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 -310 0 1 {name=l85 lab=wl}
C {lab_pin.sym} 1600 -280 0 0 {name=l86 lab=wl_off}
C {lab_pin.sym} 1640 -250 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1640 -280 0 1 {name=l88 lab=vss}
T {W 10: gate at VDD only, which is enough to hold the idle row} 1680 -320 0 0 0.15 0.15 {}
T {Read select} 1600 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -30 0 0 {name=M18 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -60 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1600 -30 0 0 {name=l90 lab=rsl_dn}
C {lab_pin.sym} 1640 0 0 1 {name=l91 lab=rsl}
C {lab_pin.sym} 1640 -30 0 1 {name=l92 lab=vdd}
T {Half the storage row's stage} 1680 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 120 0 0 {name=M19 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 90 0 1 {name=l93 lab=rsl}
C {lab_pin.sym} 1600 120 0 0 {name=l94 lab=rsl_dn}
C {lab_pin.sym} 1640 150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1640 120 0 1 {name=l96 lab=vss}
T {One of the two 40 um fingers of the storage row's pull-down,
because a reference row sinks 16 half-width M2 currents.
Storage and reference rsl then drop the same within 2 mV} 1680 80 0 0 0.15 0.15 {}
