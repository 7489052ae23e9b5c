v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mirror_n5_1x4"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 30 -20 60 -20 {}
L 4 0 20 0 40 {}
B 4 -30 -40 30 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -25 -60 0 0 0.2 0.2 {}
T {n5 1:4} -25 -35 0 0 0.2 0.2 {}
T {in} -55 -35 0 0 0.15 0.15 {}
T {out} 35 -35 0 0 0.15 0.15 {}
