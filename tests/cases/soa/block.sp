* device-voltage check: gate peaks at 1 ns on two thin and two thick nmos inside a block, a pmos stage at 3 ns
.GLOBAL GND well
.param gate_a=2.0 gate_b=1.96 gate_c=5.4 gate_d=5.4 gate_f=1.96
va a 0 pwl(0 0 1n {gate_a} 2n 0)
vb b 0 pwl(0 0 1n {gate_b} 2n 0)
vc c 0 pwl(0 0 1n {gate_c} 2n 0)
vd d 0 pwl(0 0 1n {gate_d} 2n 0)
Vf F 0 PWL(0 0 2n 0 3n {gate_f} 4n 0)
vwell well 0 pwl(0 0 2n 0 3n {gate_f} 4n 0)
xreg a b c d block
Xflip F Flip
.control
tran 10p 5n
write run.raw
write part.raw v(a) v(xreg.xa.g)
.endc
.end
