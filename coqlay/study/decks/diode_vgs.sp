* gate voltage of a diode-connected nfet_g5v0d10v5 at a set current
.param w=50 l=2 current=1u

iin 0 d {current}
xd d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}

.control
op
echo vgs_v = $&v(d)
.endc
.end
