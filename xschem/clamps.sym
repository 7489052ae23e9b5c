v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist clamps"
template="name=x1"}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 4 -60 -40 60 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vint dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=on dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=on_n dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=nb dir=out}
B 5 77.5 17.5 82.5 22.5 {name=pb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=tpor dir=out}
T {@name} -55 -75 0 0 0.2 0.2 {}
T {clamps} -30 40 0 0 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {gnd} 5 45 0 0 0.15 0.15 {}
T {vint} -55 -30 0 0 0.15 0.15 {}
T {on} -55 -10 0 0 0.15 0.15 {}
T {on_n} -55 10 0 0 0.15 0.15 {}
T {nb} 40 -30 0 0 0.15 0.15 {}
T {pb} 40 10 0 0 0.15 0.15 {}
T {tpor} 30 30 0 0 0.15 0.15 {}
