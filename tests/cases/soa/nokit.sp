* device-voltage check: a kit-named nmos that the kit does not have
vg g 0 1
xm1 0 g 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.5
.end
