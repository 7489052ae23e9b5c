* the regulator of the sizing study with enable: bias, reference and monitors, core, domain clamps and sequencing

.subckt regenable vdd gnd vint vsense vref_mon vhi_mon vlo_mon en ready_top ready_bot
+ gen_w=4 gen_l=16
xref vdd gnd iref vref vmid vrefh vrefl vref_mon vhi_mon vlo_mon on regref gen_w={gen_w} gen_l={gen_l}
xcore vdd gnd vint vsense vref iref run off tie ipu ipd regcore
xclamp vdd gnd vint on on_n nb pb vpor clamps
xctl vdd gnd vint vref vpor en nb pb on on_n run off tie ipu ipd ready_top ready_bot regctl
.ends
