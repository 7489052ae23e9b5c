v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamps alone on vint: explicit decap, cskew on one side, domain leakage, vint released from 1.65 V and kicked by 1 mA for 100 ns at 10 us} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -500 0 0 0 {name=Von value="\{vdd\}"}
C {lab_pin.sym} -500 -30 0 0 {name=l26 lab=on}
C {gnd.sym} -500 30 0 0 {name=l27 lab=GND}
C {vsource.sym} -580 0 0 0 {name=Voff value=0}
C {lab_pin.sym} -580 -30 0 0 {name=l28 lab=on_n}
C {gnd.sym} -580 30 0 0 {name=l29 lab=GND}
C {vsource.sym} -400 0 0 0 {name=Vpattern value="pwl(0 \{leak\} \{kick\} \{leak\} \{kick+edge\} \{(leak > 0 ? leak-1m : leak+1m)\} \{kick+100n\} \{(leak > 0 ? leak-1m : leak+1m)\} \{kick+100n+edge\} \{leak\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l22 lab=pattern}
C {gnd.sym} -400 30 0 0 {name=l23 lab=GND}
C {vccs.sym} -200 0 0 0 {name=Gimis value=1}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=vint}
C {gnd.sym} -200 30 0 0 {name=l4 lab=GND}
C {lab_pin.sym} -240 -20 0 0 {name=l24 lab=pattern}
C {gnd.sym} -240 20 0 0 {name=l25 lab=GND}
C {capa.sym} -100 -60 0 0 {name=Ctop value="\{max(cskew,1e-18)\}" m=1}
C {lab_pin.sym} -100 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -100 -30 0 0 {name=l6 lab=vint}
C {capa.sym} -100 60 0 0 {name=Cbot value="\{max(-cskew,1e-18)\}" m=1}
C {lab_pin.sym} -100 30 0 0 {name=l7 lab=vint}
C {gnd.sym} -100 90 0 0 {name=l8 lab=GND}
C {clamps.sym} 100 0 0 0 {name=xclamp}
C {lab_pin.sym} 100 -60 0 0 {name=l9 lab=vdd}
C {gnd.sym} 100 80 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 20 -20 0 0 {name=l11 lab=vint}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=on}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=on_n}
C {lab_pin.sym} 180 -20 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 180 20 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 180 40 0 0 {name=l16 lab=tpor}
C {code_shown.sym} -300 160 0 0 {name=bench only_toplevel=false value="
* leak is imis, the current drawn out of vint; the kick pushes vint back toward the middle
.param vdd=3.3 leak=50u kick=10u edge=1n cskew=0 dec_units=3 tstop=20u
* explicit decap in 30 um mim units, so it follows the cap corner
xdec vint GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=\{dec_units\}
.ic v(vint)=1.65
.option trtol=1
"}
C {code_shown.sym} -300 300 0 0 {name=measure only_toplevel=false value="
.csparam clamps_stop=\{tstop\} clamps_kick=\{kick\}
.control
echo clamps_stop_s = $&clamps_stop
echo clamps_kick_s = $&clamps_kick
tran 1n $&clamps_stop 0 10n
write clamps.raw v(vint) i(vdd)
.endc
"}
