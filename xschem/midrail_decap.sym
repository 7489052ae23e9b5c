v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist midrail_decap"
template="name=x1"}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -30 0 {}
L 4 0 40 0 60 {}
B 4 -30 -40 30 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vint dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {@name} 35 -40 0 0 0.2 0.2 {}
T {decap} -25 -10 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vint} -55 -15 0 0 0.15 0.15 {}
T {gnd} 5 45 0 0 0.15 0.15 {}
