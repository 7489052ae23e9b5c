v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vint driven at 1 MHz, VDD and GND at AC ground} -200 -280 0 0 0.3 0.3 {}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -100 0 0 0 {name=Vvint value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} -100 -30 0 0 {name=l3 lab=vint}
C {gnd.sym} -100 30 0 0 {name=l4 lab=GND}
C {midrail_decap.sym} 60 0 0 0 {name=x1}
C {lab_pin.sym} 60 -60 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 0 0 0 {name=l6 lab=vint}
C {gnd.sym} 60 60 0 0 {name=l7 lab=GND}
C {code_shown.sym} -200 100 0 0 {name=measure only_toplevel=false value="
.control
ac lin 1 1e6 1e6
let cdec = -imag(i(vvint)) / (2 * pi * 1e6) * 1e12
echo cdec_pf = $&cdec
.endc
"}
