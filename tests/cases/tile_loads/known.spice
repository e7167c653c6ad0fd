* Test input in the form of a capacitance-only ext2spice netlist, with known totals

X0 rl x rsl vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=1.5
X1 vss vss rlr vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=1.5
X2 a_1747_562# wl sl vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.8
C0 rl x 0.6f
C1 rl a_387_650# 4.5f
C2 rlr sl 3f
C3 bl sl 1.5f
C4 bl x 0.5f
C5 bl m5_670_0# 0.0025p
C6 wl x 1.2f
C7 wl rsl 0.8f
C8 rsl x 0.7f
C9 a_387_650# a_3707_650# 2.4f
C10 m5_3990_0# a_1747_562# 0
C11 rl vss 0.9f $ **FLOATING
C12 rlr vss 3.6f $ **FLOATING
C13 sl vss 13.5f $ **FLOATING
C14 wl vss 13f $ **FLOATING
C15 rsl vss 10.5f $ **FLOATING
C16 x vss 2.5f $ **FLOATING
C17 a_387_650# vss 1.04725f $ **FLOATING
