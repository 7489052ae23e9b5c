v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regstudy static deviation, imis swept -10 to +10 mA in 0.5 mA steps, no sense clock in this design} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {isource.sym} -200 0 0 0 {name=Iimis value="pwl(0 0 \{1*hold\} 0 \{1*hold+edge\} 0.0005 \{2*hold\} 0.0005 \{2*hold+edge\} 0.001 \{3*hold\} 0.001
+ \{3*hold+edge\} 0.0015 \{4*hold\} 0.0015 \{4*hold+edge\} 0.002 \{5*hold\} 0.002 \{5*hold+edge\}
+ 0.0025 \{6*hold\} 0.0025 \{6*hold+edge\} 0.003 \{7*hold\} 0.003 \{7*hold+edge\} 0.0035 \{8*hold\}
+ 0.0035 \{8*hold+edge\} 0.004 \{9*hold\} 0.004 \{9*hold+edge\} 0.0045 \{10*hold\} 0.0045
+ \{10*hold+edge\} 0.005 \{11*hold\} 0.005 \{11*hold+edge\} 0.0055 \{12*hold\} 0.0055
+ \{12*hold+edge\} 0.006 \{13*hold\} 0.006 \{13*hold+edge\} 0.0065 \{14*hold\} 0.0065
+ \{14*hold+edge\} 0.007 \{15*hold\} 0.007 \{15*hold+edge\} 0.0075 \{16*hold\} 0.0075
+ \{16*hold+edge\} 0.008 \{17*hold\} 0.008 \{17*hold+edge\} 0.0085 \{18*hold\} 0.0085
+ \{18*hold+edge\} 0.009 \{19*hold\} 0.009 \{19*hold+edge\} 0.0095 \{20*hold\} 0.0095
+ \{20*hold+edge\} 0.01 \{21*hold\} 0.01 \{21*hold+edge\} -0.0005 \{22*hold\} -0.0005
+ \{22*hold+edge\} -0.001 \{23*hold\} -0.001 \{23*hold+edge\} -0.0015 \{24*hold\} -0.0015
+ \{24*hold+edge\} -0.002 \{25*hold\} -0.002 \{25*hold+edge\} -0.0025 \{26*hold\} -0.0025
+ \{26*hold+edge\} -0.003 \{27*hold\} -0.003 \{27*hold+edge\} -0.0035 \{28*hold\} -0.0035
+ \{28*hold+edge\} -0.004 \{29*hold\} -0.004 \{29*hold+edge\} -0.0045 \{30*hold\} -0.0045
+ \{30*hold+edge\} -0.005 \{31*hold\} -0.005 \{31*hold+edge\} -0.0055 \{32*hold\} -0.0055
+ \{32*hold+edge\} -0.006 \{33*hold\} -0.006 \{33*hold+edge\} -0.0065 \{34*hold\} -0.0065
+ \{34*hold+edge\} -0.007 \{35*hold\} -0.007 \{35*hold+edge\} -0.0075 \{36*hold\} -0.0075
+ \{36*hold+edge\} -0.008 \{37*hold\} -0.008 \{37*hold+edge\} -0.0085 \{38*hold\} -0.0085
+ \{38*hold+edge\} -0.009 \{39*hold\} -0.009 \{39*hold+edge\} -0.0095 \{40*hold\} -0.0095
+ \{40*hold+edge\} -0.01)"}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=vint}
C {gnd.sym} -200 30 0 0 {name=l4 lab=GND}
C {capa.sym} -100 -60 0 0 {name=Ctop value="\{cdom/2\}" m=1}
C {lab_pin.sym} -100 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -100 -30 0 0 {name=l6 lab=vint}
C {capa.sym} -100 60 0 0 {name=Cbot value="\{cdom/2\}" m=1}
C {lab_pin.sym} -100 30 0 0 {name=l7 lab=vint}
C {gnd.sym} -100 90 0 0 {name=l8 lab=GND}
C {regstudy.sym} 100 0 0 0 {name=xreg}
C {lab_pin.sym} 100 -60 0 0 {name=l9 lab=vdd}
C {gnd.sym} 100 80 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 20 -20 0 0 {name=l11 lab=vint}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=vint}
C {lab_pin.sym} 180 -20 0 0 {name=l13 lab=vref_mon}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=vhi_mon}
C {lab_pin.sym} 180 20 0 0 {name=l15 lab=vlo_mon}
C {res.sym} 300 -60 0 0 {name=Rref value="\{rmon\}" m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l16 lab=vref_mon}
C {gnd.sym} 300 -30 0 0 {name=l17 lab=GND}
C {res.sym} 380 -60 0 0 {name=Rhi value="\{rmon\}" m=1}
C {lab_pin.sym} 380 -90 0 0 {name=l18 lab=vhi_mon}
C {gnd.sym} 380 -30 0 0 {name=l19 lab=GND}
C {res.sym} 460 -60 0 0 {name=Rlo value="\{rmon\}" m=1}
C {lab_pin.sym} 460 -90 0 0 {name=l20 lab=vlo_mon}
C {gnd.sym} 460 -30 0 0 {name=l21 lab=GND}
C {code_shown.sym} -300 140 0 0 {name=bench only_toplevel=false value="
.param vdd=3.3 cdom=0 rmon=1e15 dec_units=3
* each level of imis is held 10 us after a 1 us edge, which settles vint to well within 0.1 mV
.param hold=10u edge=1u
* explicit decap in 30 um mim units, so it follows the cap corner
xdec vint GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=\{dec_units\}
"}
C {code_shown.sym} -300 260 0 0 {name=measure only_toplevel=false value="
* a staircase of imis in one transient, from the operating point at imis = 0: held at an ideal current sink,
* the kit's models admit a second, dead solution with vint below gnd, which one operating point a level reached
* at some levels at 125 C, and ngspice's dc sweep of this cell left gmin on some points and read vint 0.3 V low
* 1 pS from every node to gnd (1.65 pA at vint) lets the mismatch samples converge whose gmin stepping overflowed
* a res_xhigh_po expression
.options rshunt=1e12
.csparam static_hold=\{hold\} static_stop=\{41*hold\}
.control
tran 50n $&static_stop 0 100n
let count = 0
foreach value 0 0.0005 0.001 0.0015 0.002 0.0025 0.003 0.0035 0.004 0.0045 0.005 0.0055 0.006 0.0065 0.007 0.0075 0.008 0.0085 0.009 0.0095 0.01 -0.0005 -0.001 -0.0015 -0.002 -0.0025 -0.003 -0.0035 -0.004 -0.0045 -0.005 -0.0055 -0.006 -0.0065 -0.007 -0.0075 -0.008 -0.0085 -0.009 -0.0095 -0.01
  let count = count + 1
  let moment = count * static_hold
  meas tran level find v(vint) at=$&moment
  meas tran supply find v(vdd) at=$&moment
  echo static_point $value $&level $&supply
end
.endc
"}
