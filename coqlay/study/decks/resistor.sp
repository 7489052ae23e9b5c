* res_xhigh_po at three temperatures
.param rw=1 rl=100

vr r 0 1
xr r 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}

.control
option temp=-40
op
let cold = -1 / i(vr)
echo r_cold = $&cold
option temp=27
op
let room = -1 / i(vr)
echo r_room = $&room
option temp=125
op
let hot = -1 / i(vr)
echo r_hot = $&hot
.endc
.end
