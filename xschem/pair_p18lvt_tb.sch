v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p18lvt pair offset, 10 uA a side, from its own 1.8 V supply, gb at 0.3 V, both drains at 0.5 V} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd18 value=1.8}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd18}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -200 -120 0 0 {name=Vload value=0.5}
C {lab_pin.sym} -200 -150 0 0 {name=l3 lab=drain}
C {gnd.sym} -200 -90 0 0 {name=l4 lab=GND}
C {vsource.sym} -20 -120 0 0 {name=Vma value=0}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=da}
C {lab_pin.sym} -20 -90 0 0 {name=l6 lab=drain}
C {vsource.sym} 100 -120 0 0 {name=Vmb value=0}
C {lab_pin.sym} 100 -150 0 0 {name=l7 lab=db}
C {lab_pin.sym} 100 -90 0 0 {name=l8 lab=drain}
C {pair_p18lvt_large_ring.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=da}
C {lab_pin.sym} 20 -60 0 0 {name=l10 lab=db}
C {lab_pin.sym} -60 0 0 0 {name=l11 lab=ga}
C {lab_pin.sym} 60 0 0 0 {name=l12 lab=gb}
C {lab_pin.sym} -20 60 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 60 0 0 {name=l14 lab=vdd18}
C {vsource.sym} -150 60 0 0 {name=Vin value=0}
C {lab_pin.sym} -150 30 0 0 {name=l15 lab=ga}
C {lab_pin.sym} -150 90 0 0 {name=l16 lab=gb}
C {vsource.sym} 200 60 0 0 {name=Vcm value=0.3}
C {lab_pin.sym} 200 30 0 0 {name=l17 lab=gb}
C {gnd.sym} 200 90 0 0 {name=l18 lab=GND}
C {isource.sym} -20 160 0 0 {name=Itail value=20u}
C {lab_pin.sym} -20 130 0 0 {name=l19 lab=vdd18}
C {lab_pin.sym} -20 190 0 0 {name=l20 lab=tail}
C {code_shown.sym} -300 260 0 0 {name=measure only_toplevel=false value="
.control
dc vin -50m 50m 0.5m
let idiff = i(vma) - i(vmb)
meas dc vos when idiff=0
let vos_mv = 1000 * vos
echo vos_mv = $&vos_mv
.endc
"}
