* two current-source domains on an ideal push-pull element, DC
.param vdd=3.3 itop=4.5m ibot=7.5m iq=0 gpush=100

vvdd vdd 0 {vdd}
itop vdd vint {itop}
ibot vint 0 {ibot}

* the push-pull element: M1 sources from VDD, M2 sinks to GND, each carrying iq besides
bhi vdd vint i = {max(gpush * (vdd / 2 - v(vint)), 0) + iq}
blo vint 0 i = {max(gpush * (v(vint) - vdd / 2), 0) + iq}

.control
op
let supply = -i(vvdd)
let logic = (v(vdd) - v(vint)) * @itop[dc] + v(vint) * @ibot[dc]
let eta = logic / (v(vdd) * supply)
echo vint_v = $&v(vint)
echo ivdd_a = $&supply
echo eta = $&eta
.endc
.end
