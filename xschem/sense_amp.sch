v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {sense_amp.sch} -760 -760 0 0 0.5 0.5 {}
T {Current-mode sense amplifier with output latch} -760 -720 0 0 0.3 0.3 {}
C {iopin.sym} -760 -680 0 0 {name=p1 lab=rl}
C {iopin.sym} -760 -660 0 0 {name=p2 lab=rlr}
C {ipin.sym} -760 -640 0 0 {name=p3 lab=rd}
C {ipin.sym} -760 -620 0 0 {name=p4 lab=se}
C {opin.sym} -760 -600 0 0 {name=p5 lab=dout}
C {iopin.sym} -760 -580 0 0 {name=p6 lab=vdd}
C {iopin.sym} -760 -560 0 0 {name=p7 lab=vss}
T {Controls} -760 -530 0 0 0.3 0.3 {}
T {Equalizer pulse} -760 -370 0 0 0.3 0.3 {}
T {eq_n is low from se falling until se_d falls, about 0.4 to 0.8 ns} -760 -350 0 0 0.15 0.15 {}
T {Equalizer} -400 -300 0 0 0.3 0.3 {}
T {Shorts rl to rlr as the next row turns on, so\neach read starts from one level and not from\nthe last read's. PMOS for rl near 1.1 V at fs_hot,\nNMOS for rl near 0.7 V at ss_cold} -240 -200 0 0 0.15 0.15 {}
T {lvt: rl sits 0.65 V above vss\nat ss_cold} -240 -100 0 0 0.15 0.15 {}
T {Read-mode switch} 200 -620 0 0 0.3 0.3 {}
T {One switch feeds all four mirror devices, so their sources\nsit at one voltage. hvt, because lvt switches leak about\n0.65 uA/um at ff_hot. About 40 mV at 210 uA, sf_cold} 380 -510 0 0 0.15 0.15 {}
T {Input diodes and mirrors} -20 -420 0 0 0.3 0.3 {}
T {MD1, MD2: low threshold and W/L 16, so rl stays above\n0.53 V at sf_cold and idle M2s stay off below V_b. L 2\nholds the mirror offset near 0.5 uA sigma at fs_hot} 660 -400 0 0 0.15 0.15 {}
T {MO1, MO2: unity mirror, on for all of read mode, so\nno source step reaches rl at sense enable} 660 -330 0 0 0.15 0.15 {}
T {Clamps outside read mode} 460 -200 0 0 0.3 0.3 {}
T {Latch} 20 190 0 0 0.3 0.3 {}
T {MN1, MN2: 4 um^2 per device keeps the latch offset near 0.3 uA} 20 220 0 0 0.15 0.15 {}
T {MR1, MR2: reset while se is low; the mirrored currents flow\nhere until sense enable} 20 240 0 0 0.15 0.15 {}
T {Output latch} 860 220 0 0 0.3 0.3 {}
T {Both latch nodes are low while se is low, so the\nNOR pair holds the last decision until the next sense} 860 250 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -600 -560 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} -600 -480 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/dlygate4sd3_1.sym} -600 -400 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/dlygate4sd1_1.sym} -460 -400 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_2.sym} -620 -240 0 0 {name=xn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} -460 -120 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -460 0 0 {name=MS W=32 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=MD1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 0 {name=MO1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -340 0 0 {name=MD2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=MO2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -180 0 0 {name=MEQP W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -80 0 0 {name=MEQN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/nor2_1.sym} 900 -20 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 900 120 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 -560 0 0 {name=l1 lab=rd}
C {lab_pin.sym} -660 -480 0 0 {name=l2 lab=se}
C {lab_pin.sym} -660 -400 0 0 {name=l3 lab=se}
C {lab_pin.sym} 360 -490 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 360 -460 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 40 -340 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 240 -340 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 -340 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 640 -340 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -260 -180 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -260 -80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 40 -180 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 440 -180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 240 40 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 340 40 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 740 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1040 -20 0 1 {name=l24 lab=dout}
C {lab_pin.sym} -440 -260 0 0 {name=l25 lab=rl}
C {lab_pin.sym} -440 -240 0 0 {name=l26 lab=rlr}
C {lab_wire.sym} 220 -370 0 0 {name=w1 sig_type=std_logic lab=tail}
C {lab_wire.sym} -80 -560 0 0 {name=w2 sig_type=std_logic lab=rd_n}
C {lab_wire.sym} -520 -480 0 0 {name=w3 sig_type=std_logic lab=se_n}
C {lab_wire.sym} -560 -400 0 0 {name=w4 sig_type=std_logic lab=se_d1}
C {lab_wire.sym} -400 -400 0 0 {name=w5 sig_type=std_logic lab=se_d}
C {lab_wire.sym} -540 -240 0 0 {name=w6 sig_type=std_logic lab=eq_n}
C {lab_wire.sym} -340 -120 0 0 {name=w7 sig_type=std_logic lab=eq}
C {lab_wire.sym} 220 -60 0 0 {name=w8 sig_type=std_logic lab=out_cell}
C {lab_wire.sym} 620 -30 0 0 {name=w9 sig_type=std_logic lab=out_ref}
C {lab_wire.sym} 980 120 0 0 {name=w10 sig_type=std_logic lab=dout_n}
N 340 -490 360 -490 {lab=vdd}
N 340 -460 360 -460 {lab=vdd}
N 20 -340 40 -340 {lab=vdd}
N 220 -340 240 -340 {lab=vdd}
N 420 -340 440 -340 {lab=vdd}
N 620 -340 640 -340 {lab=vdd}
N -280 -180 -260 -180 {lab=vdd}
N -280 -80 -260 -80 {lab=vss}
N 20 -150 20 -130 {lab=vss}
N 20 -180 40 -180 {lab=vss}
N 420 -150 420 -130 {lab=vss}
N 420 -180 440 -180 {lab=vss}
N 220 70 220 90 {lab=vss}
N 220 40 240 40 {lab=vss}
N 320 70 320 90 {lab=vss}
N 320 40 340 40 {lab=vss}
N 620 70 620 90 {lab=vss}
N 620 40 640 40 {lab=vss}
N 720 70 720 90 {lab=vss}
N 720 40 740 40 {lab=vss}
N 20 -370 220 -370 {lab=tail}
N 220 -370 340 -370 {lab=tail}
N 340 -370 420 -370 {lab=tail}
N 420 -370 620 -370 {lab=tail}
N 340 -430 340 -370 {lab=tail}
N -440 -260 -380 -260 {lab=rl}
N -380 -260 -280 -260 {lab=rl}
N -280 -260 -60 -260 {lab=rl}
N -60 -260 20 -260 {lab=rl}
N 20 -260 140 -260 {lab=rl}
N 20 -310 20 -260 {lab=rl}
N 20 -260 20 -210 {lab=rl}
N -20 -340 -60 -340 {lab=rl}
N -60 -340 -60 -260 {lab=rl}
N 180 -340 140 -340 {lab=rl}
N 140 -340 140 -260 {lab=rl}
N -280 -210 -280 -260 {lab=rl}
N -280 -50 -380 -50 {lab=rl}
N -380 -50 -380 -260 {lab=rl}
N -440 -240 -220 -240 {lab=rlr}
N -220 -240 360 -240 {lab=rlr}
N 360 -240 420 -240 {lab=rlr}
N 420 -240 540 -240 {lab=rlr}
N 420 -310 420 -240 {lab=rlr}
N 420 -240 420 -210 {lab=rlr}
N 380 -340 360 -340 {lab=rlr}
N 360 -340 360 -240 {lab=rlr}
N 580 -340 540 -340 {lab=rlr}
N 540 -340 540 -240 {lab=rlr}
N -280 -150 -220 -150 {lab=rlr}
N -220 -150 -220 -240 {lab=rlr}
N -280 -110 -220 -110 {lab=rlr}
N -220 -110 -220 -150 {lab=rlr}
N -560 -560 -80 -560 {lab=rd_n}
N -80 -560 280 -560 {lab=rd_n}
N 280 -560 280 -460 {lab=rd_n}
N 280 -460 300 -460 {lab=rd_n}
N -80 -560 -80 -180 {lab=rd_n}
N -80 -180 -80 -140 {lab=rd_n}
N -80 -180 -20 -180 {lab=rd_n}
N -80 -140 360 -140 {lab=rd_n}
N 360 -140 360 -180 {lab=rd_n}
N 360 -180 380 -180 {lab=rd_n}
N -660 -480 -640 -480 {lab=se}
N -660 -400 -640 -400 {lab=se}
N -660 -560 -640 -560 {lab=rd}
N -560 -400 -500 -400 {lab=se_d1}
N -420 -400 -400 -400 {lab=se_d}
N -400 -400 -400 -320 {lab=se_d}
N -400 -320 -700 -320 {lab=se_d}
N -700 -320 -700 -220 {lab=se_d}
N -700 -220 -680 -220 {lab=se_d}
N -560 -480 -520 -480 {lab=se_n}
N -520 -480 -520 -440 {lab=se_n}
N -520 -440 -720 -440 {lab=se_n}
N -720 -440 -720 -260 {lab=se_n}
N -720 -260 -680 -260 {lab=se_n}
N -720 -260 -720 140 {lab=se_n}
N -720 140 260 140 {lab=se_n}
N 260 140 280 140 {lab=se_n}
N 280 140 280 40 {lab=se_n}
N 280 140 660 140 {lab=se_n}
N 660 140 660 40 {lab=se_n}
N 660 40 680 40 {lab=se_n}
N -560 -240 -540 -240 {lab=eq_n}
N -540 -240 -540 -180 {lab=eq_n}
N -540 -180 -320 -180 {lab=eq_n}
N -540 -180 -540 -120 {lab=eq_n}
N -540 -120 -500 -120 {lab=eq_n}
N -420 -120 -340 -120 {lab=eq}
N -340 -120 -340 -80 {lab=eq}
N -340 -80 -320 -80 {lab=eq}
N 220 -310 220 -60 {lab=out_cell}
N 220 -60 220 -10 {lab=out_cell}
N 220 -10 220 10 {lab=out_cell}
N 220 -10 320 -10 {lab=out_cell}
N 320 -10 560 -10 {lab=out_cell}
N 560 -10 560 40 {lab=out_cell}
N 560 40 580 40 {lab=out_cell}
N 320 -10 320 10 {lab=out_cell}
N 220 -60 820 -60 {lab=out_cell}
N 820 -60 820 -40 {lab=out_cell}
N 820 -40 840 -40 {lab=out_cell}
N 620 -310 620 -30 {lab=out_ref}
N 620 -30 620 10 {lab=out_ref}
N 160 -30 620 -30 {lab=out_ref}
N 620 -30 720 -30 {lab=out_ref}
N 720 -30 780 -30 {lab=out_ref}
N 160 -30 160 40 {lab=out_ref}
N 160 40 180 40 {lab=out_ref}
N 720 -30 720 10 {lab=out_ref}
N 780 -30 780 100 {lab=out_ref}
N 780 100 840 100 {lab=out_ref}
N 960 -20 1000 -20 {lab=dout}
N 1000 -20 1040 -20 {lab=dout}
N 1000 -20 1000 180 {lab=dout}
N 1000 180 800 180 {lab=dout}
N 800 180 800 140 {lab=dout}
N 800 140 840 140 {lab=dout}
N 960 120 980 120 {lab=dout_n}
N 980 120 980 40 {lab=dout_n}
N 980 40 800 40 {lab=dout_n}
N 800 40 800 0 {lab=dout_n}
N 800 0 840 0 {lab=dout_n}
