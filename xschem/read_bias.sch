v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {read_bias.sch} -400 -700 0 0 0.5 0.5 {}
T {Read word-line level from the bench read current} -400 -670 0 0 0.3 0.3 {}
T {Input mirror} -100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI W=8 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ird}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=ird}
T {Long channel, so the unequal drain voltages
of MI and MN cost little accuracy} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN W=8 L=6 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 320 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l8 lab=ird}
T {Times 8, so pgate settles fast} 360 -320 0 0 0.15 0.15 {}
T {The block stays on in every mode. Gating MN at read-mode entry
kicks ird through its gate capacitance, and the ird node then
recovers with a time constant near 4.5 ns.} 0 -150 0 0 0.15 0.15 {}
T {Times 4 mirror} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -440 0 0 {name=MPD W=256 L=4 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -410 0 1 {name=l10 lab=pgate}
C {lab_pin.sym} 620 -440 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l12 lab=pgate}
T {Low threshold and W/L 64, for headroom below
wlr at 1.62 V. L 4 limits the Vds error of the 1:4 ratio} 660 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -440 0 0 {name=MPO W=256 L=4 nf=16 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 -410 0 1 {name=l14 lab=wlr}
C {lab_pin.sym} 920 -440 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 -440 0 0 {name=l16 lab=pgate}
T {Replica of 32 selected cells} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 900 -260 0 0 {name=RD W=2 L=2.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -290 0 1 {name=l17 lab=wlr}
C {lab_pin.sym} 900 -230 0 1 {name=l18 lab=rep_drain}
T {About 125 Ohm, so the replica drain sits near
the cell's X and CLM error stays below 1.5%} 940 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -140 0 0 {name=MREP W=9 L=0.8 nf=2 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=rep_drain}
C {lab_pin.sym} 920 -110 0 1 {name=l20 lab=rep_src}
C {lab_pin.sym} 920 -140 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 880 -140 0 0 {name=l22 lab=wlr}
T {M1 times 32 at the same current density} 960 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MSL W=8 L=0.15 nf=2 mult=11 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=rep_src}
C {lab_pin.sym} 920 -10 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 920 -40 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 880 -40 0 0 {name=l26 lab=vdd}
T {Write-driver sl pull-down times 11 (32/3), for 32 cells
at a third each. Same geometry, so the ratio holds at every corner} 960 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l27 lab=wlr}
C {lab_pin.sym} 1300 -170 0 1 {name=l28 lab=vss}
T {0.8 pF decoupling} 1340 -210 0 0 0.15 0.15 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ird}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=rd}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=wlr}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
