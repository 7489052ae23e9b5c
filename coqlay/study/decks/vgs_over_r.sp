* threshold-referenced bias generator: a diode-connected nfet_g5v0d10v5 carries Vgs / R of a res_xhigh_po
.param w=5 l=8 rw=1 rl_cold=100 rl_room=100 rl_hot=100

* one gate voltage across the diode and the resistor; the generator runs where their currents meet
vg g 0 0
vd g d 0
xd d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}

* ngspice drops the resistor's temperature coefficients, because its body resistance depends on voltage, so
* each temperature has its own resistor, lengthened by the model's declared factor
vcold g rcold 0
xcold rcold 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl_cold}
vroom g rroom 0
xroom rroom 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl_room}
vhot g rhot 0
xhot rhot 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl_hot}

.control
option temp=-40
dc vg 0.2 3.3 1m
meas dc cold_v when i(vd)=i(vcold) cross=last
meas dc cold_i find i(vcold) at=cold_v
echo i_cold = $&cold_i
option temp=27
dc vg 0.2 3.3 1m
meas dc room_v when i(vd)=i(vroom) cross=last
meas dc room_i find i(vroom) at=room_v
echo i_room = $&room_i
option temp=125
dc vg 0.2 3.3 1m
meas dc hot_v when i(vd)=i(vhot) cross=last
meas dc hot_i find i(vhot) at=hot_v
echo i_hot = $&hot_i
.endc
.end
