* static cmos gates in g5v0d10v5 for the enable sequencing
* source and drain areas are given, so that the inner node of a stack has its junctions and does not float

.subckt inv vdd gnd a y
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xn y a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends

.subckt nand2 vdd gnd a b y
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xna y a mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xnb mid b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
.ends

.subckt nand3 vdd gnd a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xna y a mid1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=7.16 ps=7.16
xnb mid1 b mid2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=7.16 ps=7.16
xnc mid2 c gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=7.16 ps=7.16
.ends

.subckt nor2 vdd gnd a b y
xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=9.16 ps=9.16
xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=9.16 ps=9.16
xna y a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xnb y b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends
