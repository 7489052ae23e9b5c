* gate stages of the device-voltage check, with drain, source and body on gnd unless named

.subckt thin in
r1 in g 1
xm1 gnd g gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends

.subckt thick in
r1 in g 1
xm1 gnd g gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* source on the input and body on the global well, which the bench drives with the input
.subckt flip in
xm1 gnd gnd in well sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends

.subckt block a b c d
xa a thin
xb b thin
xc c thick
xd d thick
xcap a gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
