* behavioural fallback output stage: amplifiers of limited gain drive the gates directly, imis = 0
.param vdd=3.3 ratio=13 gain=40 v01=2.2 v02=1.1 vos1=0 vos2=0 slope=1.3 ut=25.85m is=1e-12

vvdd vdd 0 {vdd}

vm1 vdd d1 0
bm1 d1 vint i = {ratio * is * exp(min((v(g1) - v(vint)) / (slope * ut), 40))}
bm2 vint 0 i = {ratio * is * exp(min((v(vint) - v(g2)) / (slope * ut), 40))}

* each amplifier's open-loop level is set by the follower replica in its load
bamp1 g1 0 v = {v01 + gain * (vdd / 2 - v(vint) + vos1)}
bamp2 g2 0 v = {v02 + gain * (vdd / 2 - v(vint) + vos2)}

.nodeset v(vint)=1.65
.control
op
echo iq_a = $&i(vm1)
echo vint_v = $&v(vint)
.endc
.end
