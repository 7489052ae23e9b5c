* the regulator of the sizing study in operation: bias, reference and monitors, and the core with its switches open

.subckt regstudy vdd gnd vint vsense vref_mon vhi_mon vlo_mon
+ gen_w=4 gen_l=16
xref vdd gnd iref vref vmid vrefh vrefl vref_mon vhi_mon vlo_mon gnd regref gen_w={gen_w} gen_l={gen_l}
xcore vdd gnd vint vsense vref iref vdd gnd gnd vint vint regcore
.ends
