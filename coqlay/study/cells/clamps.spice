* domain clamps: a sink from vint to gnd above thi and a source from vdd into vint below tlo, both enabled by on

.subckt clamps vdd gnd vint on on_n nb pb tpor
+ kn=250 kp=250 wcg=20 mcg=4 dz=2 i0=10 lb=50 wk=10 base=52.0 bottom=22.8 middle=14.7 top=75.6

* bias, about 8 uA through res_xhigh_po while enabled, in units of about 1 uA on nb and pb
xrb vdd rb gnd sky130_fd_pr__res_xhigh_po w=0.35 l={lb}
xsb nb on_n rb vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xnb nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=8 mult=8
xnbo nb on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xnp pb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=8 mult=8
xpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=8 mult=8

* kicks: on a fast vdd ramp both bias lines lead, so the clamps start over-biased
xkn vdd nb sky130_fd_pr__cap_mim_m3_1 w={wk} l={wk}
xkp pb gnd sky130_fd_pr__cap_mim_m3_1 w={wk} l={wk}

* ladder with the clamp taps and the power-on detector's tap tpor at 0.317 of vdd, about 90 uA while enabled, so
* that the replicas' 10 uA moves the taps little; held at vdd, tpor reads vdd as up
* res_high_po, because res_xhigh_po as short as this ladder needs has a strong voltage term in the kit's model,
* and ngspice once left its taps at tens of volts
xl0 lb tpor gnd sky130_fd_pr__res_high_po w=1.41 l={base}
xl1 tpor tlo gnd sky130_fd_pr__res_high_po w=1.41 l={bottom}
xl2 tlo thi gnd sky130_fd_pr__res_high_po w=1.41 l={middle}
xl3 thi vdd gnd sky130_fd_pr__res_high_po w=1.41 l={top}
xls lb on gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
* while disabled the ladder is held at vdd, because its taps would otherwise float on the resistors alone
xlo lb on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* sink clamp: diode replica from thi, common-gate device at vint, mirror with a dead zone into the sink
xrp gb gb thi vdd sky130_fd_pr__pfet_g5v0d10v5 w={wcg} l=0.5 m={mcg} mult={mcg}
xrpi gb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={i0} mult={i0}
xcp m gb vint vdd sky130_fd_pr__pfet_g5v0d10v5 w={wcg} l=0.5 m={mcg} mult={mcg}
xdzn m nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={dz*i0} mult={dz*i0}
xdn m m gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1 mult=1
xsink vint m gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={kn} mult={kn}
xgbo gb on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xmo m on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
* kick: gb sits near 0.54 vdd - 1 V, and vint rising fast on a ramp would otherwise lift it through the common-gate
* device
xkgb gb gnd sky130_fd_pr__cap_mim_m3_1 w={wk} l={wk}

* source clamp, the same in the other sense
xrn gt gt tlo gnd sky130_fd_pr__nfet_g5v0d10v5 w={wcg/2} l=0.5 m={mcg} mult={mcg}
xrni gt pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m={i0} mult={i0}
xcn n gt vint gnd sky130_fd_pr__nfet_g5v0d10v5 w={wcg/2} l=0.5 m={mcg} mult={mcg}
xdzp n pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m={dz*i0} mult={dz*i0}
xdp n n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1
xsrc vint n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m={kp} mult={kp}
xgto gt on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* kick: gt sits near 0.45 vdd + 0.9 V, which its replica's current alone reaches too late on a fast ramp at -40 C
xkg vdd gt sky130_fd_pr__cap_mim_m3_1 w={wk} l={wk}
xno n on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends
