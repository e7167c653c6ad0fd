v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {sense_amp.sch} -1000 -1180 0 0 0.5 0.5 {}
T {Current-mode sense amplifier with regenerating comparator} -1000 -1140 0 0 0.3 0.3 {}
T {Controls} -760 -860 0 0 0.3 0.3 {}
T {Read-mode switch} 160 -940 0 0 0.3 0.3 {}
T {One switch feeds all four mirror devices, so their sources
sit at one voltage. hvt, because lvt leaks about 0.65 uA/um
at ff_hot. About 40 mV at 210 uA, sf_cold} 360 -900 0 0 0.13 0.13 {}
T {Input diodes and mirrors} -120 -780 0 0 0.3 0.3 {}
T {MD1, MD2: lvt and W/L 16, so rl stays above 0.53 V at sf_cold and
idle M2s stay off below V_b. L 2 holds the mirror offset near
0.5 uA sigma at fs_hot. MO1, MO2: unity copies, on for all of read
mode, so no source step reaches rl or rlr at sense enable} 1280 -760 0 0 0.13 0.13 {}
T {Clamps outside read mode, ramp resets} -120 -470 0 0 0.3 0.3 {}
T {MR1, MR2: hold the ramps at ground while se is low, and the
mirrored currents flow here. W 0.5 leaves them below 0.15 V} 1280 -560 0 0 0.13 0.13 {}
T {MEQ: shorts the ramps until two gate delays after the resets
open, so the difference starts from one device. Released by
MR1 and MR2 alone, their threshold mismatch (44 mV sigma at
this size) skewed the start and cost 0.57 uA of offset at fs_hot} 800 250 0 0 0.13 0.13 {}
T {Comparator, fired by se} 420 -360 0 0 0.3 0.3 {}
T {MI1, MI2: W 5 L 0.4, a threshold sigma of 2.9 mV each.
The pair only conducts once the ramps pass its threshold,
so the mirrored difference has charged the ramps for
0.3 to 0.45 ns first, and the pair costs 0.22 to 0.25 uA
of offset. MT: the tail, on while se is high} 960 -120 0 0 0.13 0.13 {}
T {MX1, MX2: W 2, and MY1, MY2: pfet_01v8 W 0.6, small so that
the decide nodes regenerate fast, about 0.1 uA of offset
together. MP1, MP2: reset the decide nodes high while se is low} 960 -260 0 0 0.13 0.13 {}
T {Output latch} 1420 -360 0 0 0.3 0.3 {}
T {x3, x4: buffer the decide nodes, so the comparator sees the same
load whatever state the latch holds. MA1 to MA4: W 1, set the latch
from full-rail levels only. MK1 to MK4: W 0.42 L 0.5, a weak
keeper that holds the word between reads} 1640 80 0 0 0.13 0.13 {}
N -660 -800 -600 -800 {lab=rd_n}
N -600 -840 -600 -800 {lab=rd_n}
N -600 -840 280 -840 {lab=rd_n}
N 320 -810 320 -760 {lab=tail}
N 20 -760 20 -710 {lab=tail}
N 220 -760 220 -710 {lab=tail}
N 980 -760 980 -710 {lab=tail}
N 1180 -760 1180 -710 {lab=tail}
N 20 -760 220 -760 {lab=tail}
N 220 -760 320 -760 {lab=tail}
N 320 -760 980 -760 {lab=tail}
N 980 -760 1180 -760 {lab=tail}
N 20 -650 20 -620 {lab=rl}
N 20 -620 20 -540 {lab=rl}
N -20 -680 -40 -680 {lab=rl}
N -40 -680 -40 -620 {lab=rl}
N -80 -620 -40 -620 {lab=rl}
N -40 -620 20 -620 {lab=rl}
N 180 -680 160 -680 {lab=rl}
N 160 -680 160 -620 {lab=rl}
N 20 -620 160 -620 {lab=rl}
N 1180 -650 1180 -620 {lab=rlr}
N 1180 -620 1180 -540 {lab=rlr}
N 1220 -680 1240 -680 {lab=rlr}
N 1240 -680 1240 -620 {lab=rlr}
N 1280 -620 1240 -620 {lab=rlr}
N 1240 -620 1180 -620 {lab=rlr}
N 1020 -680 1040 -680 {lab=rlr}
N 1040 -680 1040 -620 {lab=rlr}
N 1180 -620 1040 -620 {lab=rlr}
N -600 -800 -600 -510 {lab=rd_n}
N -600 -510 -20 -510 {lab=rd_n}
N -600 -510 -600 -440 {lab=rd_n}
N -600 -440 1260 -440 {lab=rd_n}
N 1260 -440 1260 -510 {lab=rd_n}
N 1260 -510 1220 -510 {lab=rd_n}
N -660 -160 -560 -160 {lab=se_n}
N -560 -160 -560 -400 {lab=se_n}
N -560 -160 -560 200 {lab=se_n}
N -560 200 -520 200 {lab=se_n}
N -440 200 -360 200 {lab=se_late}
N -280 200 740 200 {lab=equalize}
N 300 -20 300 170 {lab=ramp_cell}
N 300 170 780 170 {lab=ramp_cell}
N 900 -20 900 230 {lab=ramp_ref}
N 900 230 780 230 {lab=ramp_ref}
N -560 -400 160 -400 {lab=se_n}
N 160 -400 160 -510 {lab=se_n}
N 160 -510 180 -510 {lab=se_n}
N 160 -400 1060 -400 {lab=se_n}
N 1060 -400 1060 -510 {lab=se_n}
N 1060 -510 1020 -510 {lab=se_n}
N 220 -650 220 -580 {lab=ramp_cell}
N 220 -580 220 -540 {lab=ramp_cell}
N 980 -650 980 -580 {lab=ramp_ref}
N 980 -580 980 -540 {lab=ramp_ref}
N 540 -250 540 -230 {lab=decide_ref}
N 540 -230 540 -200 {lab=decide_ref}
N 540 -200 540 -170 {lab=decide_ref}
N 420 -250 420 -230 {lab=decide_ref}
N 420 -230 540 -230 {lab=decide_ref}
N 680 -250 680 -230 {lab=decide_cell}
N 680 -230 680 -190 {lab=decide_cell}
N 680 -190 680 -170 {lab=decide_cell}
N 800 -250 800 -230 {lab=decide_cell}
N 800 -230 680 -230 {lab=decide_cell}
N 500 -280 480 -280 {lab=decide_cell}
N 480 -280 480 -190 {lab=decide_cell}
N 480 -190 480 -140 {lab=decide_cell}
N 480 -140 500 -140 {lab=decide_cell}
N 480 -190 680 -190 {lab=decide_cell}
N 720 -280 740 -280 {lab=decide_ref}
N 740 -280 740 -200 {lab=decide_ref}
N 740 -200 740 -140 {lab=decide_ref}
N 740 -140 720 -140 {lab=decide_ref}
N 540 -200 740 -200 {lab=decide_ref}
N 540 -110 540 -50 {lab=inner_cell}
N 680 -110 680 -50 {lab=inner_ref}
N 540 10 540 40 {lab=foot}
N 540 40 620 40 {lab=foot}
N 620 40 620 70 {lab=foot}
N 680 10 680 40 {lab=foot}
N 680 40 620 40 {lab=foot}
N 220 -580 300 -580 {lab=ramp_cell}
N 300 -580 300 -20 {lab=ramp_cell}
N 300 -20 500 -20 {lab=ramp_cell}
N 980 -580 900 -580 {lab=ramp_ref}
N 900 -580 900 -20 {lab=ramp_ref}
N 900 -20 720 -20 {lab=ramp_ref}
N 740 -280 740 -320 {lab=decide_ref}
N 740 -320 1400 -320 {lab=decide_ref}
N 1400 -320 1400 -200 {lab=decide_ref}
N 1400 -200 1420 -200 {lab=decide_ref}
N 800 -230 860 -230 {lab=decide_cell}
N 860 -230 860 160 {lab=decide_cell}
N 860 160 1380 160 {lab=decide_cell}
N 1380 160 1380 -40 {lab=decide_cell}
N 1380 -40 1420 -40 {lab=decide_cell}
N 1720 -170 1720 -140 {lab=dout}
N 1720 -140 1720 -110 {lab=dout}
N 1720 -140 1800 -140 {lab=dout}
N 1800 -140 1920 -140 {lab=dout}
N 1920 -170 1920 -140 {lab=dout}
N 1920 -140 1920 -110 {lab=dout}
N 1840 -200 1800 -200 {lab=dout}
N 1800 -200 1800 -140 {lab=dout}
N 1800 -140 1800 -80 {lab=dout}
N 1800 -80 1840 -80 {lab=dout}
N 1720 -140 1640 -140 {lab=dout}
N 2080 -170 2080 -120 {lab=dout_n}
N 2080 -120 2080 -110 {lab=dout_n}
N 1880 -170 1880 -160 {lab=dout_n}
N 1880 -160 1880 -120 {lab=dout_n}
N 1880 -120 1880 -110 {lab=dout_n}
N 1960 -200 2000 -200 {lab=dout_n}
N 2000 -200 2000 -120 {lab=dout_n}
N 2000 -120 2000 -80 {lab=dout_n}
N 2000 -80 1960 -80 {lab=dout_n}
N 1880 -120 2000 -120 {lab=dout_n}
N 2000 -120 2080 -120 {lab=dout_n}
N 1500 -200 1560 -200 {lab=out_cell}
N 1560 -200 1560 -80 {lab=out_cell}
N 1560 -80 1680 -80 {lab=out_cell}
N 1380 -40 1380 -260 {lab=decide_cell}
N 1380 -260 1620 -260 {lab=decide_cell}
N 1620 -260 1620 -200 {lab=decide_cell}
N 1620 -200 1680 -200 {lab=decide_cell}
N 1400 -320 2160 -320 {lab=decide_ref}
N 2160 -320 2160 -200 {lab=decide_ref}
N 2160 -200 2120 -200 {lab=decide_ref}
N 1500 -40 1540 -40 {lab=out_ref}
N 1540 -40 1540 40 {lab=out_ref}
N 1540 40 2160 40 {lab=out_ref}
N 2160 40 2160 -80 {lab=out_ref}
N 2160 -80 2120 -80 {lab=out_ref}
C {sky130_stdcells/inv_1.sym} -700 -800 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} -700 -160 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -840 0 0 {name=MS W=32 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=MD1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -680 0 0 {name=MO1 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -680 0 1 {name=MO2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -680 0 1 {name=MD2 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -510 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -510 0 1 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -510 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -510 0 1 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} -480 200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} -320 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MEQ W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -280 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -280 0 0 {name=MY1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 1 {name=MY2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -280 0 1 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -140 0 0 {name=MX1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 1 {name=MX2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -20 0 0 {name=MI1 W=5 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 1 {name=MI2 W=5 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 1460 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1460 -40 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MA1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=MA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 1 {name=MA3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 1 {name=MA4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -200 0 0 {name=MK1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -80 0 0 {name=MK2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1940 -200 0 1 {name=MK3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -80 0 1 {name=MK4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 -800 0 0 {name=l1 lab=rd}
C {lab_pin.sym} -740 -160 0 0 {name=l2 lab=se}
C {lab_pin.sym} 320 -870 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -840 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -680 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -680 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 980 -680 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1180 -680 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -80 -620 0 0 {name=l9 lab=rl}
C {lab_pin.sym} 1280 -620 0 1 {name=l10 lab=rlr}
C {lab_pin.sym} 20 -480 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -510 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 220 -480 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 -510 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 980 -480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 -510 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1180 -480 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1180 -510 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -310 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 420 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 540 -310 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 540 -280 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -310 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 680 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 800 -310 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 800 -280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 540 -140 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 540 -20 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 680 -140 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 680 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 380 -280 0 0 {name=l34 lab=se}
C {lab_pin.sym} 840 -280 0 1 {name=l35 lab=se}
C {lab_pin.sym} 580 100 0 0 {name=l36 lab=se}
C {lab_pin.sym} 1720 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1720 -200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1720 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1720 -80 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1880 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1880 -200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1880 -50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1880 -80 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1920 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1920 -200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1920 -50 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 -80 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2080 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2080 -50 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2080 -80 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1640 -140 0 0 {name=l53 lab=dout}
C {lab_wire.sym} -600 -840 0 0 {name=l54 lab=rd_n}
C {lab_wire.sym} -560 -400 0 0 {name=l55 lab=se_n}
C {lab_wire.sym} 320 -760 0 0 {name=l56 lab=tail}
C {lab_wire.sym} 300 -580 0 0 {name=l57 lab=ramp_cell}
C {lab_wire.sym} 900 -580 0 0 {name=l58 lab=ramp_ref}
C {lab_wire.sym} 540 -230 0 0 {name=l59 lab=decide_ref}
C {lab_wire.sym} 680 -230 0 0 {name=l60 lab=decide_cell}
C {lab_wire.sym} 540 -110 0 0 {name=l61 lab=inner_cell}
C {lab_wire.sym} 680 -110 0 0 {name=l62 lab=inner_ref}
C {lab_wire.sym} 620 40 0 0 {name=l63 lab=foot}
C {lab_wire.sym} 1560 -200 0 0 {name=l64 lab=out_cell}
C {lab_wire.sym} 1540 40 0 0 {name=l65 lab=out_ref}
C {lab_wire.sym} 2000 -120 0 0 {name=l66 lab=dout_n}
C {lab_wire.sym} -440 200 0 0 {name=l67 lab=se_late}
C {lab_wire.sym} -280 200 0 0 {name=l68 lab=equalize}
C {iopin.sym} -1000 -1040 0 0 {name=p1 lab=rl}
C {iopin.sym} -1000 -1010 0 0 {name=p2 lab=rlr}
C {ipin.sym} -1000 -980 0 0 {name=p3 lab=rd}
C {ipin.sym} -1000 -950 0 0 {name=p4 lab=se}
C {opin.sym} -1000 -920 0 0 {name=p5 lab=dout}
C {iopin.sym} -1000 -890 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1000 -860 0 0 {name=p7 lab=vss}
