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
T {Decode} -400 -380 0 0 0.3 0.3 {}
T {Each gate of a line waits for the opposite gate to turn off,
which keeps the bit line from being driven two ways at once
and stops the line edge from kicking a gate above VDD.} -400 -350 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} -300 -260 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -260 0 0 {name=l1 lab=din}
C {lab_pin.sym} -260 -260 0 1 {name=l2 lab=din_n}
C {sky130_stdcells/inv_2.sym} -300 -160 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -160 0 0 {name=l3 lab=rd}
C {lab_pin.sym} -260 -160 0 1 {name=l4 lab=rd_n}
C {sky130_stdcells/inv_2.sym} -300 -60 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -60 0 0 {name=l5 lab=wr}
C {lab_pin.sym} -260 -60 0 1 {name=l6 lab=wr_n}
C {sky130_stdcells/a22oi_2.sym} 0 -300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 -360 0 0 {name=l7 lab=wr}
C {lab_pin.sym} -80 -320 0 0 {name=l8 lab=din}
C {lab_pin.sym} -80 -280 0 0 {name=l9 lab=wr_n}
C {lab_pin.sym} -80 -240 0 0 {name=l10 lab=rd_n}
C {lab_pin.sym} 80 -300 0 1 {name=l11 lab=bl_dn_off}
C {sky130_stdcells/nor3_2.sym} 0 -180 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -220 0 0 {name=l12 lab=bl_dn_off}
C {lab_pin.sym} -60 -180 0 0 {name=l13 lab=bl_up}
C {lab_pin.sym} -60 -140 0 0 {name=l14 lab=vb_on}
C {lab_pin.sym} 60 -180 0 1 {name=l15 lab=bl_dn}
C {sky130_stdcells/inv_2.sym} 300 -180 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -180 0 0 {name=l16 lab=bl_dn}
C {lab_pin.sym} 340 -180 0 1 {name=l17 lab=bl_dn_n}
C {sky130_stdcells/nand3_4.sym} 0 -60 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -100 0 0 {name=l18 lab=wr}
C {lab_pin.sym} -60 -60 0 0 {name=l19 lab=din_n}
C {lab_pin.sym} -60 -20 0 0 {name=l20 lab=bl_dn_n}
C {lab_pin.sym} 60 -60 0 1 {name=l21 lab=bl_up_n}
C {sky130_stdcells/inv_2.sym} 300 -60 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -60 0 0 {name=l22 lab=bl_up_n}
C {lab_pin.sym} 340 -60 0 1 {name=l23 lab=bl_up}
C {sky130_stdcells/nor3_2.sym} 0 60 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 20 0 0 {name=l24 lab=wr}
C {lab_pin.sym} -60 60 0 0 {name=l25 lab=rd_n}
C {lab_pin.sym} -60 100 0 0 {name=l26 lab=bl_dn}
C {lab_pin.sym} 60 60 0 1 {name=l27 lab=vb_on}
C {sky130_stdcells/inv_4.sym} 300 60 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 60 0 0 {name=l28 lab=vb_on}
C {lab_pin.sym} 340 60 0 1 {name=l29 lab=vb_on_n}
C {sky130_stdcells/a21oi_2.sym} 0 180 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 140 0 0 {name=l30 lab=wr}
C {lab_pin.sym} -80 180 0 0 {name=l31 lab=din}
C {lab_pin.sym} -80 220 0 0 {name=l32 lab=sl_up}
C {lab_pin.sym} 80 180 0 1 {name=l33 lab=sl_dn}
C {sky130_stdcells/inv_2.sym} 300 180 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 180 0 0 {name=l34 lab=sl_dn}
C {lab_pin.sym} 340 180 0 1 {name=l35 lab=sl_dn_n}
C {sky130_stdcells/nand3_4.sym} 0 300 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 260 0 0 {name=l36 lab=wr}
C {lab_pin.sym} -60 300 0 0 {name=l37 lab=din}
C {lab_pin.sym} -60 340 0 0 {name=l38 lab=sl_dn_n}
C {lab_pin.sym} 60 300 0 1 {name=l39 lab=sl_up_n}
C {sky130_stdcells/inv_2.sym} 300 300 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 300 0 0 {name=l40 lab=sl_up_n}
C {lab_pin.sym} 340 300 0 1 {name=l41 lab=sl_up}
T {Bit line} 300 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -280 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -310 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 300 -280 0 0 {name=l43 lab=bl_up_n}
C {lab_pin.sym} 340 -250 0 1 {name=l44 lab=bl}
C {lab_pin.sym} 340 -280 0 1 {name=l45 lab=vdd}
T {W 20: 200 Ohm at ss_cold, against 450 Ohm in the write budget,
so AP to P keeps 240 uA at fs_hot where M1 is weakest} 380 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -130 0 0 {name=M2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -160 0 1 {name=l46 lab=bl}
C {lab_pin.sym} 300 -130 0 0 {name=l47 lab=bl_dn}
C {lab_pin.sym} 340 -100 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 340 -130 0 1 {name=l49 lab=vss}
T {W 8: mirrors the source-line pull-down for the P-to-AP write} 380 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 20 0 0 {name=M3 W=120 L=0.35 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -10 0 1 {name=l50 lab=vb}
C {lab_pin.sym} 300 20 0 0 {name=l51 lab=vb_on_n}
C {lab_pin.sym} 340 50 0 1 {name=l52 lab=bl}
C {lab_pin.sym} 340 20 0 1 {name=l53 lab=vdd}
T {Low-threshold, W 120: the gate sees only V_b (1.0 V) of drive.
A thin pfet_01v8 drops about 0.3 V at ss_cold, and this one
drops 13 mV or less for the column's three read currents (90 uA)} 380 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 170 0 0 {name=M4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 140 0 1 {name=l54 lab=bl}
C {lab_pin.sym} 300 170 0 0 {name=l55 lab=vb_on}
C {lab_pin.sym} 340 200 0 1 {name=l56 lab=vb}
C {lab_pin.sym} 340 170 0 1 {name=l57 lab=vss}
T {W 10: helps M3 at fast corners} 380 130 0 0 0.15 0.15 {}
T {Source line} 900 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -280 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -310 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 900 -280 0 0 {name=l59 lab=sl_up_n}
C {lab_pin.sym} 940 -250 0 1 {name=l60 lab=sl}
C {lab_pin.sym} 940 -280 0 1 {name=l61 lab=vdd}
T {W 20: same as the bit-line pull-up} 980 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -130 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -160 0 1 {name=l62 lab=sl}
C {lab_pin.sym} 900 -130 0 0 {name=l63 lab=sl_dn}
C {lab_pin.sym} 940 -100 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 940 -130 0 1 {name=l65 lab=vss}
T {W 8: 130 Ohm at fs_hot, against 400 Ohm in the write budget.
Also the read-mode ground of sl, copied by read_bias} 980 -170 0 0 0.15 0.15 {}
