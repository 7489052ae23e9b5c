v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamps alone with vint forced: the clamp current at each domain voltage, enabled or disabled} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -500 0 0 0 {name=Von value="\{enable*vdd\}"}
C {lab_pin.sym} -500 -30 0 0 {name=l26 lab=on}
C {gnd.sym} -500 30 0 0 {name=l27 lab=GND}
C {vsource.sym} -580 0 0 0 {name=Voff value="\{(1-enable)*vdd\}"}
C {lab_pin.sym} -580 -30 0 0 {name=l28 lab=on_n}
C {gnd.sym} -580 30 0 0 {name=l29 lab=GND}
C {vsource.sym} -200 0 0 0 {name=Vint value="\{vdd/2\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=vint}
C {gnd.sym} -200 30 0 0 {name=l4 lab=GND}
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
* enable 1 turns the clamps on, 0 off
.param vdd=3.3 enable=1
"}
C {code_shown.sym} -300 260 0 0 {name=measure only_toplevel=false value="
* a domain at 1.95 V and at 1.74 V on either side, and vint at vdd/2
.control
foreach level 1.35 1.56 1.65 1.74 1.95
alter Vint $level
op
let clamp = -i(vint)
let supply = -i(vdd)
echo clamp_point $level $&clamp $&supply
end
.endc
"}
