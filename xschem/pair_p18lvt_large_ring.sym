v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist pair_p18lvt_large_ring"
template="name=x1"}
V {}
S {}
E {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 4 -40 -40 40 40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=da dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=db dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=ga dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=gb dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=tail dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vdd dir=inout}
T {@name} -35 -80 0 0 0.2 0.2 {}
T {p18lvt pair} -30 -10 0 0 0.2 0.2 {}
T {da} -35 -35 0 0 0.15 0.15 {}
T {db} 10 -35 0 0 0.15 0.15 {}
T {ga} -35 -15 0 0 0.15 0.15 {}
T {gb} 20 -15 0 0 0.15 0.15 {}
T {tail} -35 22 0 0 0.15 0.15 {}
T {vdd} 10 22 0 0 0.15 0.15 {}
