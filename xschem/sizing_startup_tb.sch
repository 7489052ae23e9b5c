v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regenable startup: vdd ramp, domains run up to +10 mA, en low 20 us, domains run down to -10 mA, en low 20 us, four steps; sense clock stopped} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="pwl(0 0 \{ramp\} \{vdd\})"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -500 0 0 0 {name=Ven value="pwl(0 0 \{ramp\} \{vdd\} \{tf1\} \{vdd\} \{tf1+edge\} 0 \{tr1\} 0 \{tr1+edge\} \{vdd\} \{tf2\} \{vdd\} \{tf2+edge\} 0 \{tr2\} 0 \{tr2+edge\} \{vdd\})"}
C {lab_pin.sym} -500 -30 0 0 {name=l26 lab=en}
C {gnd.sym} -500 30 0 0 {name=l27 lab=GND}
C {vsource.sym} -400 0 0 0 {name=Vpattern value="pwl(0 0 \{t1\} 0
+ \{t1+edge\} 1m \{t1+1*level\} 1m \{t1+1*level+edge\} 2m \{t1+2*level\} 2m
+ \{t1+2*level+edge\} 3m \{t1+3*level\} 3m \{t1+3*level+edge\} 4m \{t1+4*level\} 4m
+ \{t1+4*level+edge\} 5m \{t1+5*level\} 5m \{t1+5*level+edge\} 6m \{t1+6*level\} 6m
+ \{t1+6*level+edge\} 7m \{t1+7*level\} 7m \{t1+7*level+edge\} 8m \{t1+8*level\} 8m
+ \{t1+8*level+edge\} 9m \{t1+9*level\} 9m \{t1+9*level+edge\} 10m \{tf1+stop\} 10m
+ \{tf1+stop+edge\} \{leak\} \{t3\} \{leak\} \{t3+edge\} \{leak-1m\} \{t3+1*level\} \{leak-1m\} \{t3+1*level+edge\} \{leak-2m\}
+ \{t3+2*level\} \{leak-2m\} \{t3+2*level+edge\} \{leak-3m\} \{t3+3*level\} \{leak-3m\} \{t3+3*level+edge\} \{leak-4m\}
+ \{t3+4*level\} \{leak-4m\} \{t3+4*level+edge\} \{leak-5m\} \{t3+5*level\} \{leak-5m\} \{t3+5*level+edge\} \{leak-6m\}
+ \{t3+6*level\} \{leak-6m\} \{t3+6*level+edge\} \{leak-7m\} \{t3+7*level\} \{leak-7m\} \{t3+7*level+edge\} \{leak-8m\}
+ \{t3+8*level\} \{leak-8m\} \{t3+8*level+edge\} \{leak-9m\} \{t3+9*level\} \{leak-9m\} \{t3+9*level+edge\} \{leak-10m\}
+ \{tf2+stop\} \{leak-10m\} \{tf2+stop+edge\} \{-leak\} \{t5\} \{-leak\} \{t5+edge\} \{-leak+1m\} \{t5+1*level\} \{-leak+1m\}
+ \{t5+1*level+edge\} \{-leak\} \{t5+2*level\} \{-leak\} \{t5+2*level+edge\} \{-leak-1m\} \{t5+3*level\} \{-leak-1m\}
+ \{t5+3*level+edge\} \{-leak\})"}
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
C {regenable.sym} 100 0 0 0 {name=xreg}
C {lab_pin.sym} 100 -60 0 0 {name=l9 lab=vdd}
C {gnd.sym} 100 100 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 20 -20 0 0 {name=l11 lab=vint}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=vint}
C {lab_pin.sym} 20 60 0 0 {name=l28 lab=en}
C {lab_pin.sym} 180 -20 0 0 {name=l13 lab=vref_mon}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=vhi_mon}
C {lab_pin.sym} 180 20 0 0 {name=l15 lab=vlo_mon}
C {lab_pin.sym} 180 40 0 0 {name=l16 lab=ready_top}
C {lab_pin.sym} 180 60 0 0 {name=l17 lab=ready_bot}
C {code_shown.sym} -300 160 0 0 {name=bench only_toplevel=false value="
* imis is in amperes on a node; the domains stop 100 ns after en falls and leave leak, and their 1 mA steps
* after ready are taken on top of the leak
.param vdd=3.3 ramp=100n wait=25u level=300n edge=1n stop=100n leak=50u low=20u sequence=1 cskew=0 dec_units=3
.param t1=\{ramp+wait\} tf1=\{t1+10*level\} tr1=\{tf1+low\} t3=\{tr1+wait\} tf2=\{t3+10*level\} tr2=\{tf2+low\}
.param t5=\{tr2+wait\} tend=\{sequence > 0.5 ? t5+4*level+200n : tf1\}
* with the default trtol a 40 ns step across a logic edge flipped a gate latch with no input, and with the default
* gmin and no capacitance on the logic nodes some corners stopped on a too small time step at a logic edge
.option trtol=1 gmin=1e-11 cshunt=1e-15
* explicit decap in 30 um mim units, so it follows the cap corner
xdec vint GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=\{dec_units\}
"}
C {code_shown.sym} -300 320 0 0 {name=measure only_toplevel=false value="
.csparam startup_t1=\{t1\} startup_tr1=\{tr1\} startup_t3=\{t3\} startup_tr2=\{tr2\} startup_t5=\{t5\}
.csparam startup_level=\{level\} startup_ramp=\{ramp\} startup_sequence=\{sequence\} startup_tend=\{tend\}
.control
echo startup_t1_s = $&startup_t1
echo startup_tr1_s = $&startup_tr1
echo startup_t3_s = $&startup_t3
echo startup_tr2_s = $&startup_tr2
echo startup_t5_s = $&startup_t5
echo startup_level_s = $&startup_level
echo startup_sequence = $&startup_sequence
* every node starts at 0 V, as before a power-up, and not from an operating point at vdd = 0
tran 10n $&startup_tend 0 50n uic
write startup.raw
.endc
"}
