* enable sequencing, power-on reset, window detector and ready of the sizing study's regulator
* timers and window run on the clamps' bias (nb, pb), which is up whenever ready is low

.subckt regctl vdd gnd vint vref vpor en nb pb on on_n run off tie ipu ipd ready_top ready_bot
+ cok=3 crel=60 cset=20 cpor=8 wwin=4 ratio=1.6

* power-on reset: pr falls once vpor (0.317 of vdd on the clamps' ladder, which ready takes to vdd) turns on an n5
* device, at 1.7 to 3.1 V of vdd over the corners, and por follows after cpor units of charge from the clamps' bias
* the pull-up is a resistor of about 3 MOhm, because between off pfet_g5v0d10v5 in series the kit's model drives
* the inner nodes several volts below gnd on a fast vdd ramp
xpr pr vpor gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xpu vdd pr gnd sky130_fd_pr__res_xhigh_po w=0.35 l=580
xprc vdd pr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xpt tpor pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xptr tpor pr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xptc tpor gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m={cpor}
xptk tpor por vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
xpor1 vdd gnd tpor por inv
xpor2 vdd gnd por por_n inv

* en input
xen1 vdd gnd en en_n inv
xen2 vdd gnd en_n en_s inv

* ready is the settling timer's state below, cleared by en low or por
xrst vdd gnd en_n por rst_n nor2
xrst2 vdd gnd rst_n rst inv

* clamps on while ready is low
xon vdd gnd rdy on inv
xonn vdd gnd on on_n inv
xonc vdd on sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* clamp bias report: a copy of the clamps' bias charges cok units of 6 um mim
xok tok pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xokr tok on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xokc tok gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m={cok}
xok1 vdd gnd tok ok_n inv
xok2 vdd gnd ok_n ok inv

* the core runs unless por, or en is low and the clamps report their bias
xhold vdd gnd en_n ok hold_n nand2
xhold2 vdd gnd hold_n hold inv
xrun vdd gnd por hold run nor2
xrunc run gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xoff vdd gnd run off inv

* gate release, then the switches close after crel units of charge
xrel trel pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xrelr trel run gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xrelc trel gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m={crel}
xrel1 vdd gnd trel rel_n inv
xrel2 vdd gnd rel_n reldone inv
xtie1 vdd gnd reldone por tie_a nor2
xtie vdd gnd run tie_a tie nor2
xtiec vdd tie sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* pulls of 30 uA on g1 and 60 uA on g2 from the end of the hold until the switches close; g2 holds the larger
* capacitor and, at en low, up to 1.3 V to travel
xpl vdd gnd run tie pull nor2
xpln vdd gnd pull pull_n inv
xipu ipu_s pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=30 mult=30
xipus ipu pull_n ipu_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xipd ipd_s nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=60 mult=60
xipds ipd pull ipd_s gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

* window: hi is high above vref + about 15 mV, lo below vref - 15 mV, through n5 pairs of unequal width
xwt1 wt1 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=2 mult=2
xwa1 wd1 vint wt1 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wwin} l=1
xwb1 whi vref wt1 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wwin*ratio} l=1
xwm1 wd1 wd1 wvdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xwo1 whi wd1 wvdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xwt2 wt2 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=2 mult=2
xwa2 wd2 vref wt2 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wwin} l=1
xwb2 wlo vint wt2 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wwin*ratio} l=1
xwm2 wd2 wd2 wvdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xwo2 wlo wd2 wvdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
* with the bias off the comparators' loads are cut and their outputs held at gnd, which reads as inside the window
* and leaves the settled timer alone; floating, the outputs sat at their inverters' thresholds and drew 130 uA
xws wvdd on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xwh1 whi on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xwh2 wlo on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xwi1 vdd gnd whi whi_n inv
xwi2 vdd gnd wlo wlo_n inv
xwin vdd gnd whi_n wlo_n win_n nand2

* settling timer: charges while the core runs, en is high and vint is inside the window, starts again when vint
* leaves the window before it is done, and once done holds through a weak keeper until en falls or por
* the state is a timer capacitor and not a latch of gates, because ngspice at a 50 ns step flipped a gate latch
* with no input
xgo vdd gnd run en_s win_n go_n nand3h
xset tsrc pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xsetg tset go_n tsrc vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xsetk tset set_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
xsetc tset gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m={cset}
xclr1 vdd gnd go_n set_n again_n nand2
xclr2 vdd gnd rst_n again_n clr nand2
xsetr tset clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xset1 vdd gnd tset set_n inv
xset2 vdd gnd set_n rdy inv

* ready on each domain's rails
xrn vdd gnd rdy rdy_n inv
xrbp ready_bot rdy_n vint vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xrbn ready_bot rdy_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xrtp ready_top rdy_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xrtn ready_top rdy_n vint gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* go_n is low only with run, en and the window all high; win_n is low inside the window
.subckt nand3h vdd gnd run en win_n go_n
xwin vdd gnd win_n win inv
xg vdd gnd run en win go_n nand3
.ends
