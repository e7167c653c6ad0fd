v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {sense_amp.sch} -400 -700 0 0 0.5 0.5 {}
T {Current-mode sense amplifier with output latch} -400 -670 0 0 0.3 0.3 {}
T {Controls} -400 -520 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -300 -460 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -460 0 0 {name=l1 lab=rd}
C {lab_pin.sym} -260 -460 0 1 {name=l2 lab=rd_n}
C {sky130_stdcells/inv_1.sym} -300 -400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -400 0 0 {name=l3 lab=se}
C {lab_pin.sym} -260 -400 0 1 {name=l4 lab=se_n}
T {Read-mode switch} 200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -560 0 0 {name=MS W=32 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -530 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 320 -560 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -560 0 0 {name=l8 lab=rd_n}
T {One switch feeds all four mirror devices, so their sources
sit at one voltage. hvt, because lvt switches leak about
0.65 uA/um at ff_hot. About 40 mV at 210 uA, sf_cold} 360 -580 0 0 0.15 0.15 {}
T {Input diodes and mirrors} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=MD1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=rl}
C {lab_pin.sym} 20 -340 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 -340 0 0 {name=l12 lab=rl}
T {Low threshold and W/L 16, so rl stays above 0.53 V at
sf_cold and idle M2s stay off below V_b. L 2 holds the
mirror offset near 0.5 uA sigma at fs_hot} 60 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 0 {name=MO1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 220 -310 0 1 {name=l14 lab=out_cell}
C {lab_pin.sym} 220 -340 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 180 -340 0 0 {name=l16 lab=rl}
T {Unity mirror, on for all of read mode, so
no source step reaches rl at sense enable} 260 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -340 0 0 {name=MD2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 420 -310 0 1 {name=l18 lab=rlr}
C {lab_pin.sym} 420 -340 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -340 0 0 {name=l20 lab=rlr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=MO2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 620 -310 0 1 {name=l22 lab=out_ref}
C {lab_pin.sym} 620 -340 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -340 0 0 {name=l24 lab=rlr}
T {Clamps outside read mode} -100 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l25 lab=rl}
C {lab_pin.sym} 20 -150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 -180 0 0 {name=l28 lab=rd_n}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l29 lab=rlr}
C {lab_pin.sym} 420 -150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 420 -180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 -180 0 0 {name=l32 lab=rd_n}
T {Latch} -100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l45 lab=out_cell}
C {lab_pin.sym} 20 10 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l48 lab=out_ref}
T {4 um^2 per device keeps the latch offset near 0.3 uA} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l49 lab=out_ref}
C {lab_pin.sym} 420 10 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 420 -20 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 380 -20 0 0 {name=l52 lab=out_cell}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l53 lab=out_cell}
C {lab_pin.sym} 220 130 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l56 lab=se_n}
T {Reset while se is low; the mirrored
currents flow here until sense enable} 260 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l57 lab=out_ref}
C {lab_pin.sym} 620 130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l60 lab=se_n}
T {Output latch} -100 200 0 0 0.3 0.3 {}
T {Both latch nodes are low while se is low, so the
NOR pair holds the last decision until the next sense} -100 230 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 100 320 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 300 0 0 {name=l61 lab=out_cell}
C {lab_pin.sym} 40 340 0 0 {name=l62 lab=dout_n}
C {lab_pin.sym} 160 320 0 1 {name=l63 lab=dout}
C {sky130_stdcells/nor2_1.sym} 400 320 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 300 0 0 {name=l64 lab=out_ref}
C {lab_pin.sym} 340 340 0 0 {name=l65 lab=dout}
C {lab_pin.sym} 460 320 0 1 {name=l66 lab=dout_n}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rl}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=rlr}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rd}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=se}
C {opin.sym} -400 -480 0 0 {name=p5 lab=dout}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
