v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n5 1:4 mirror, 10 uA a unit, output held at the diode's voltage} -200 -280 0 0 0.3 0.3 {}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {isource.sym} -100 -60 0 0 {name=Iref value=10u}
C {lab_pin.sym} -100 -90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -100 -30 0 0 {name=l4 lab=in}
C {mirror_n5_1x4.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l5 lab=in}
C {lab_pin.sym} 60 -20 0 0 {name=l6 lab=out}
C {gnd.sym} 0 40 0 0 {name=l7 lab=GND}
C {vsource.sym} 140 -60 0 0 {name=Vmeas value=0}
C {lab_pin.sym} 140 -90 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 140 -30 0 0 {name=l9 lab=out}
C {vcvs.sym} 240 -60 0 0 {name=Ehold value=1}
C {lab_pin.sym} 240 -90 0 0 {name=l10 lab=hold}
C {gnd.sym} 240 -30 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 200 -80 0 0 {name=l12 lab=in}
C {gnd.sym} 200 -40 0 0 {name=l13 lab=GND}
C {code_shown.sym} -200 100 0 0 {name=measure only_toplevel=false value="
.control
op
let ratio_err = 100 * (i(vmeas) / (4 * 10e-6) - 1)
echo ratio_err_pct = $&ratio_err
.endc
"}
