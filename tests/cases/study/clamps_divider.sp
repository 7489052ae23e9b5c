* clamps stand-in: vint at vdd/2 behind 500 ohm, the bias lines held low

.subckt clamps vdd gnd vint on on_n nb pb tpor
rtop vdd vint 1k
rbot vint gnd 1k
rnb nb gnd 1meg
rpb pb gnd 1meg
rpor tpor gnd 1meg
.ends
