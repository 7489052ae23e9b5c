v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tg5_large"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=en dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {@name} -35 -80 0 0 0.2 0.2 {}
T {tg5 41/41} -30 -10 0 0 0.2 0.2 {}
T {a} -35 -5 0 0 0.15 0.15 {}
T {b} 25 -5 0 0 0.15 0.15 {}
T {en} -35 -35 0 0 0.15 0.15 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {gnd} -10 22 0 0 0.15 0.15 {}
