* regenable stand-in: vint at vdd/2 behind 5 ohm, en delayed by 300 ns into run, both readys rising when run
* passes 3.25 V, and one idle kit device from vint to a body at -0.1 V

.subckt regenable vdd gnd vint vsense vref_mon vhi_mon vlo_mon en ready_top ready_bot
rtop vdd vint 10
rbot vint gnd 10
cdom vint gnd 300p

* delayed en
rdelay en run 1k
cdelay run gnd 300p

* readys
bsettled settled gnd v=0.5*(1+tanh((v(run)-3.25)/0.01))
vglitch glitch gnd 0
btop ready_top gnd v=v(vint)+(v(vdd)-v(vint))*v(settled)*(1-v(glitch))
bbot ready_bot gnd v=v(vint)*v(settled)*(1-v(glitch))

* monitors
rref vref_mon gnd 1meg
rhi vhi_mon gnd 1meg
rlo vlo_mon gnd 1meg

vbody body gnd -0.1
xdummy vint gnd gnd body sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
