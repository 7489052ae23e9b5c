v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each array driven on its top plate at 1 MHz, bottom plate at ground} -200 -280 0 0 0.3 0.3 {}
C {vsource.sym} -60 0 0 0 {name=V10_2x2 value="dc 0 ac 1"}
C {lab_pin.sym} -60 -30 0 0 {name=lt0 lab=t10_2x2}
C {gnd.sym} -60 30 0 0 {name=lg0 lab=GND}
C {mimcap.sym} 0 0 0 0 {name=x0 cell=mimcap_10_2x2}
C {lab_pin.sym} 0 -40 0 0 {name=lx0 lab=t10_2x2}
C {gnd.sym} 0 40 0 0 {name=lb0 lab=GND}
C {vsource.sym} 140 0 0 0 {name=V10_4x4 value="dc 0 ac 1"}
C {lab_pin.sym} 140 -30 0 0 {name=lt1 lab=t10_4x4}
C {gnd.sym} 140 30 0 0 {name=lg1 lab=GND}
C {mimcap.sym} 200 0 0 0 {name=x1 cell=mimcap_10_4x4}
C {lab_pin.sym} 200 -40 0 0 {name=lx1 lab=t10_4x4}
C {gnd.sym} 200 40 0 0 {name=lb1 lab=GND}
C {vsource.sym} 340 0 0 0 {name=V20_2x2 value="dc 0 ac 1"}
C {lab_pin.sym} 340 -30 0 0 {name=lt2 lab=t20_2x2}
C {gnd.sym} 340 30 0 0 {name=lg2 lab=GND}
C {mimcap.sym} 400 0 0 0 {name=x2 cell=mimcap_20_2x2}
C {lab_pin.sym} 400 -40 0 0 {name=lx2 lab=t20_2x2}
C {gnd.sym} 400 40 0 0 {name=lb2 lab=GND}
C {vsource.sym} 540 0 0 0 {name=V20_4x4 value="dc 0 ac 1"}
C {lab_pin.sym} 540 -30 0 0 {name=lt3 lab=t20_4x4}
C {gnd.sym} 540 30 0 0 {name=lg3 lab=GND}
C {mimcap.sym} 600 0 0 0 {name=x3 cell=mimcap_20_4x4}
C {lab_pin.sym} 600 -40 0 0 {name=lx3 lab=t20_4x4}
C {gnd.sym} 600 40 0 0 {name=lb3 lab=GND}
C {vsource.sym} 740 0 0 0 {name=V30_2x2 value="dc 0 ac 1"}
C {lab_pin.sym} 740 -30 0 0 {name=lt4 lab=t30_2x2}
C {gnd.sym} 740 30 0 0 {name=lg4 lab=GND}
C {mimcap.sym} 800 0 0 0 {name=x4 cell=mimcap_30_2x2}
C {lab_pin.sym} 800 -40 0 0 {name=lx4 lab=t30_2x2}
C {gnd.sym} 800 40 0 0 {name=lb4 lab=GND}
C {vsource.sym} 940 0 0 0 {name=V30_4x4 value="dc 0 ac 1"}
C {lab_pin.sym} 940 -30 0 0 {name=lt5 lab=t30_4x4}
C {gnd.sym} 940 30 0 0 {name=lg5 lab=GND}
C {mimcap.sym} 1000 0 0 0 {name=x5 cell=mimcap_30_4x4}
C {lab_pin.sym} 1000 -40 0 0 {name=lx5 lab=t30_4x4}
C {gnd.sym} 1000 40 0 0 {name=lb5 lab=GND}
C {vsource.sym} 1140 0 0 0 {name=V10_4x4_dummy value="dc 0 ac 1"}
C {lab_pin.sym} 1140 -30 0 0 {name=lt6 lab=t10_4x4_dummy}
C {gnd.sym} 1140 30 0 0 {name=lg6 lab=GND}
C {mimcap.sym} 1200 0 0 0 {name=x6 cell=mimcap_10_4x4_dummy}
C {lab_pin.sym} 1200 -40 0 0 {name=lx6 lab=t10_4x4_dummy}
C {gnd.sym} 1200 40 0 0 {name=lb6 lab=GND}
C {code_shown.sym} -200 100 0 0 {name=measure only_toplevel=false value="
.control
ac lin 1 1e6 1e6
let c_10_2x2 = -imag(i(v10_2x2)) / (2 * pi * 1e6) * 1e12
echo c_10_2x2_pf = $&c_10_2x2
let c_10_4x4 = -imag(i(v10_4x4)) / (2 * pi * 1e6) * 1e12
echo c_10_4x4_pf = $&c_10_4x4
let c_20_2x2 = -imag(i(v20_2x2)) / (2 * pi * 1e6) * 1e12
echo c_20_2x2_pf = $&c_20_2x2
let c_20_4x4 = -imag(i(v20_4x4)) / (2 * pi * 1e6) * 1e12
echo c_20_4x4_pf = $&c_20_4x4
let c_30_2x2 = -imag(i(v30_2x2)) / (2 * pi * 1e6) * 1e12
echo c_30_2x2_pf = $&c_30_2x2
let c_30_4x4 = -imag(i(v30_4x4)) / (2 * pi * 1e6) * 1e12
echo c_30_4x4_pf = $&c_30_4x4
let c_10_4x4_dummy = -imag(i(v10_4x4_dummy)) / (2 * pi * 1e6) * 1e12
echo c_10_4x4_dummy_pf = $&c_10_4x4_dummy
.endc
"}
