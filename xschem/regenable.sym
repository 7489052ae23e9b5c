v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist regenable"
template="name=x1"}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 80 0 100 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 4 -60 -40 60 80 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vint dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vsense dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vref_mon dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vhi_mon dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vlo_mon dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
B 5 77.5 37.5 82.5 42.5 {name=ready_top dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ready_bot dir=out}
T {@name} -55 -75 0 0 0.2 0.2 {}
T {regenable} -30 65 0 0 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {gnd} 5 65 0 0 0.15 0.15 {}
T {vint} -55 -30 0 0 0.15 0.15 {}
T {vsense} -55 10 0 0 0.15 0.15 {}
T {en} -55 50 0 0 0.15 0.15 {}
T {vref_mon} 5 -30 0 0 0.15 0.15 {}
T {vhi_mon} 15 -10 0 0 0.15 0.15 {}
T {vlo_mon} 15 10 0 0 0.15 0.15 {}
T {ready_top} 5 30 0 0 0.15 0.15 {}
T {ready_bot} 5 50 0 0 0.15 0.15 {}
