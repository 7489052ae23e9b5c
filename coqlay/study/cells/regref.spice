* bias generator with its copies, the reference ladder and filter, and the monitor buffers of the sizing study

.subckt regref vdd gnd iref vref vmid vrefh vrefl vref_mon vhi_mon vlo_mon bypass
+ gen_w=4 gen_l=16

* bias generator and its copies: iref into the core, 1 uA into each monitor
xgen vdd gnd nbias pbias biasgen
xcopy iref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gen_w} l={gen_l} m=1
xcopy_ref ibref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gen_w} l={gen_l} m=1
xcopy_hi ibhi pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gen_w} l={gen_l} m=1
xcopy_lo iblo pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gen_w} l={gen_l} m=1

* res_xhigh_po ladder of about 1 MOhm, taps at 0.284, 0.5 and 0.716 of vdd
xrl gnd vrefh gnd sky130_fd_pr__res_xhigh_po w=1 l=147
xrm1 vrefh vmid gnd sky130_fd_pr__res_xhigh_po w=1 l=112
xrm2 vmid vrefl gnd sky130_fd_pr__res_xhigh_po w=1 l=112
xrh vrefl vdd gnd sky130_fd_pr__res_xhigh_po w=1 l=147

* vref filter to the amplifiers, about 20 kHz, shorted while bypass is high
xrf vmid vref gnd sky130_fd_pr__res_xhigh_po w=1 l=1000 m=1
xcf vref gnd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
xbp vmid bypass vref gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1

* monitors
xmon_ref vdd gnd ibref vmid vref_mon monbuf
xmon_hi vdd gnd ibhi vrefh vhi_mon monbuf
xmon_lo vdd gnd iblo vrefl vlo_mon monbuf
.ends
