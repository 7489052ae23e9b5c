* behavioural class-AB output stage, floating bias of two replica diodes, imis = 0
.param vdd=3.3 ib=20u ratio=13 gma1=0.3m gma2=0.3m vos1=0 vos2=0 slope=1.3 ut=25.85m is=1e-12

vvdd vdd 0 {vdd}

* M1 and M2 in weak inversion, ratio times the replicas
vm1 vdd d1 0
bm1 d1 vint i = {ratio * is * exp(min((v(g1) - v(vint)) / (slope * ut), 40))}
bm2 vint 0 i = {ratio * is * exp(min((v(vint) - v(g2)) / (slope * ut), 40))}

* floating bias: NMOS replica from g1, PMOS replica to g2, Ib in and out
ibtop vdd g1 {ib}
bb1 g1 x i = {is * exp(min((v(g1) - v(x)) / (slope * ut), 40))}
bb2 x g2 i = {is * exp(min((v(x) - v(g2)) / (slope * ut), 40))}
ibbot g2 0 {ib}

* amp_hi and amp_lo push their gates up as vint falls, each with its own input offset
bamp1 0 g1 i = {gma1 * (vdd / 2 - v(vint) + vos1)}
bamp2 0 g2 i = {gma2 * (vdd / 2 - v(vint) + vos2)}

.nodeset v(vint)=1.65 v(g1)=2.2 v(x)=1.65 v(g2)=1.1
.control
op
echo iq_a = $&i(vm1)
echo vint_v = $&v(vint)
.endc
.end
