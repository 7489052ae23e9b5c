* behavioural two-branch loop of midrail_reg, closed, with a test current into vint
.param gma1=0.3m gma2=0.3m ro1=2meg ro2=2meg gm1=4m gm2=4m cf1=5.9p cf2=10p ch1=36p ch2=36p cout=30p gload=0

itest 0 vint dc 0 ac 1

* amp_hi and amp_lo: inverting transconductors into the follower gates
gamp1 g1 0 vint 0 {gma1}
ramp1 g1 0 {ro1}
chold1 g1 0 {ch1}
gamp2 g2 0 vint 0 {gma2}
ramp2 g2 0 {ro2}
chold2 g2 0 {ch2}

* M1 and M2 as followers into vint, their gate capacitance to the source
gf1 0 vint g1 vint {gm1}
cf1 g1 vint {cf1}
gf2 0 vint g2 vint {gm2}
cf2 g2 vint {cf2}

cout vint 0 {cout}
rload vint 0 {1/max(gload, 1e-15)}

.control
ac dec 200 1k 1g
let magnitude = abs(v(vint))
meas ac peak max magnitude
meas ac highest max_at magnitude
echo z_peak_ohm = $&peak
echo f_peak_hz = $&highest
.endc
.end
