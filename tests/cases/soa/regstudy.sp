* device-voltage check on the study's regulator cell at a steady 3.3 V, where every kit device's nets must be saved
vdd vdd 0 3.3
xreg vdd gnd vint vsense vref_mon vhi_mon vlo_mon regstudy
rsense vint vsense 1
.control
tran 1n 20n
write run.raw all
.endc
.end
