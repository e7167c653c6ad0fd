v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sense_amp"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -40 -10 40 -10 40 160 -40 160 -40 -10 {}
T {sense_amp} -35 -30 0 0 0.2 0.2 {}
T {@name} -35 165 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=rl dir=inout}
T {rl} -35 13 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=rlr dir=inout}
T {rlr} -35 33 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=rd dir=in}
T {rd} -35 53 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=se dir=in}
T {se} -35 73 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=dout dir=out}
T {dout} -35 93 0 0 0.15 0.15 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vdd dir=inout}
T {vdd} -35 113 0 0 0.15 0.15 {}
L 7 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
T {vss} -35 133 0 0 0.15 0.15 {}
