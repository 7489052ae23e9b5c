v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg5 on-resistance, en high, 10 mV across the switch, input swept 0 to 3.3 V} -300 -280 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -200 0 0 0 {name=Ven value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=en}
C {gnd.sym} -200 30 0 0 {name=l4 lab=GND}
C {vsource.sym} -100 100 0 0 {name=Vin value=0}
C {lab_pin.sym} -100 70 0 0 {name=l5 lab=mid}
C {gnd.sym} -100 130 0 0 {name=l6 lab=GND}
C {vsource.sym} -100 -60 0 0 {name=Va value=5m}
C {lab_pin.sym} -100 -90 0 0 {name=l7 lab=a}
C {lab_pin.sym} -100 -30 0 0 {name=l8 lab=mid}
C {vsource.sym} 150 -60 0 0 {name=Vb value=5m}
C {lab_pin.sym} 150 -90 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 150 -30 0 0 {name=l10 lab=b}
C {tg5_large.sym} 30 0 0 0 {name=x1}
C {lab_pin.sym} -30 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 90 0 0 0 {name=l12 lab=b}
C {lab_pin.sym} 10 -60 0 0 {name=l13 lab=en}
C {lab_pin.sym} 50 -60 0 0 {name=l14 lab=vdd}
C {gnd.sym} 30 60 0 0 {name=l15 lab=GND}
C {code_shown.sym} -300 200 0 0 {name=measure only_toplevel=false value="
.control
dc vin 0 3.3 50m
let ron = 0.01 / abs(i(va))
let vmid = v(mid)
let ron_max = vecmax(ron)
let ron_mid = ron[33]
let k = 0
let vin_worst = 0
while k < length(ron)
  if ron[k] >= ron_max
    let vin_worst = vmid[k]
  end
  let k = k + 1
end
echo ron_max_ohm = $&ron_max
echo ron_max_vin_v = $&vin_worst
echo ron_mid_ohm = $&ron_mid
.endc
"}
