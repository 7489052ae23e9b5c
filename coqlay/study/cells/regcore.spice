* regulator core of the sizing study: amplifiers, floating class-AB bias, followers and hold capacitors, kit devices
* top half between vdd and vint (nmos in a deep n-well whose p-well is vint), bottom half between vint and gnd

.subckt regcore vdd gnd vint vsense vref iref run off tie ipu ipd
+ fingers=800 kb=54 ib=16 ith=6 itl=12 ba=4 bal=4 dead=1 ch1=30 ch2=80 chx=20 wpair=10 lpair=1 mpair=4

* bias master: iref (1 uA) into an n5 diode, copies in whole microamps
xnd iref iref gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=1 mult=1
xnp pb iref gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=1 mult=1
xpd pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=1 mult=1

* floating class-AB bias: ib into g1, replicas of M1 and M2 in series, ib out of g2
* the followers' and replicas' wells sit on the midpoint x, which the hold capacitors keep still through the
* replicas while vint moves, so a fast step also drives each follower through its body
xsrc g1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m={ib} mult={ib}
xmb1 g1 g1 x x sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={kb} mult={kb}
xmb2 g2 g2 x x sky130_fd_pr__pfet_01v8 w=10 l=0.65 m={kb} mult={kb}
xsnk g2 iref gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m={ib} mult={ib}

* followers with their sense copies (drains at the rail until the sense path exists)
xf1 vdd g1 vint vdd x follower_hi fingers={fingers}
xf2 gnd g2 vint gnd x follower_lo fingers={fingers}

* hold capacitors to gnd, mim units of 30 um
xch1 g1 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={ch1} mult={ch1}
xch2 g2 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={ch2} mult={ch2}
xchx x gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={chx} mult={chx}

* gate and well switches to vint, closed while tie is high and open in operation
xsw1 g1 tie vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4
xsw2 g2 tie vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4
xswx x tie vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1

* while off is high (run low) the bias is shorted and both adaptive tails are held off, because with no bias a
* tail's boost loop (gain about 3) latches on the replica of the side that the error favours; amp_lo's boost is cut
* at its mirror and not at er, which would put the tail's whole voltage across the pfet_01v8 replica
xoff iref off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
xoffa dra off vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
xoffb pq run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1

* gate release: the current into ipu pulls g1 down to vint and the current out of ipd pulls g2 up to vint, each
* through a mirror whose source is vint, so that a pull stops at vint
* the pmos pair is pfet_01v8_lvt in a well of its own on vint, so that its diode leaves the current sink headroom
* at ss -40 C; a native nmos for the other pair would conduct at zero gate voltage in operation
xpud ipu ipu vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=4 mult=4
xpu1 g1 ipu vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=4 mult=4
xpdd ipd ipd vint vint sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4
xpd2 g2 ipd vint vint sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4

* amp_hi: pmos pair on a pmos tail at vdd, nmos mirror to vint, the vsense side's drain on g1
xthb pbh iref gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=1 mult=1
xthd pbh pbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=1 mult=1
xth th pbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m={ith} mult={ith}
xha g1 vsense th vdd sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair} mult={mpair}
xhb db vref th vdd sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair} mult={mpair}
xlb db db vint vint sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4
xno g1 db vint vint sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4
* adaptive tail: a quarter replica of each side; the excess of the vsense side over the vref side is added to the tail
* ba times, so the tail idles at ith and grows only with the error
xha2 dra vsense th vdd sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair/4} mult={mpair/4}
xla2 dra dra vint vint sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
xlb2 dra db vint vint sky130_fd_pr__nfet_01v8 w={2*dead} l=1 m=1 mult=1
xca dp dra vint vint sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
xdp dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1
xpa th dp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={4*ba} mult={4*ba}

* amp_lo: pmos pair on a tail from vdd, n5 mirror at gnd, the vsense side's drain on g2
xtl tl pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m={itl} mult={itl}
xka g2 vsense tl tl sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair} mult={mpair}
xkb eb vref tl tl sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair} mult={mpair}
xqb eb eb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=2 mult=2
xnol g2 eb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=2 mult=2
* adaptive tail: quarter replicas of both sides; the excess of the vref side over the vsense side is added to the tail
* bal times
xka2 ea2 vsense tl tl sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair/4} mult={mpair/4}
xkb2 er vref tl tl sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} m={mpair/4} mult={mpair/4}
xqa2 ea2 ea2 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
xqs er ea2 gnd gnd sky130_fd_pr__nfet_01v8 w={2*dead} l=1 m=1 mult=1
xqr er er gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
xqc qc er gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
xqcc pq vint qc gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
xpq pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1
xpal tl pq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={4*bal} mult={4*bal}
.ends
