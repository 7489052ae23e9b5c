* unit devices at iref: nfet_g5v0d10v5 w=4 l=16 on nbias and pfet_g5v0d10v5 w=4 l=16 on pbias

* vsg/r of a pmos across res_high_po plus a ptat current over res_high_po, summed into pbias
.subckt biasgen vdd gnd nbias pbias startup=1
* vsg over r
xr1 vdd x gnd sky130_fd_pr__res_high_po w=0.35 l=2000
xm1 y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7
xm2 n1 y x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xm3 n1 n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm4 y n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xc1 vdd y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10

* ptat
xr2 r gnd gnd sky130_fd_pr__res_high_po w=0.35 l=170
xq1 a a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4
xq2 b a r gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 m=8
xq3 b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xq4 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xc2 vdd b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xq5 n2 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xq6 n2 n2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16

* sum and outputs
xm5 pbias n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xq7 pbias n2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xm7 nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xm8 nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16

* start-up
xs1 y kick gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={startup}
xs2 b kick gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={startup}
xs3 vdd gnd kick n1 a biasgen_start
.ends

* kick stays high until both sense nodes carry current
.subckt biasgen_start vdd gnd kick on1 on2
xs1 kick on1 mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
xs2 mid on2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
* the pull-up is a resistor of about 7 MOhm (0.3 uA) and not a chain of off pfet_g5v0d10v5, because between such
* devices the kit's model drives the inner nodes several volts below gnd on a fast vdd ramp
xs3 vdd kick gnd sky130_fd_pr__res_xhigh_po w=0.35 l=1300
.ends

* candidates of the sizing study
* ngspice drops the temperature coefficients of res_xhigh_po, so its length carries the global rstretch (1 in the
* kit runs, the declared factor in the silicon runs)

* the named generator: vgs of an nfet 50/2 across 400 um of 1 um res_xhigh_po
.subckt biasgen_vgs_n vdd gnd nbias pbias startup=1
xr1 x gnd gnd sky130_fd_pr__res_xhigh_po w=1 l={(400-0.0592)*rstretch+0.0592}
xm1 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2
xm2 p1 y x gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xm3 p1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xm4 y p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xc1 gnd y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
xm5 nbias p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xm8 nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm7 pbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xs1 p1 kick gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={startup}
xs3 vdd gnd kick nbias nbias biasgen_start
.ends

* vsg of a pmos 60/0.7 across res_xhigh_po
.subckt biasgen_vgs_p vdd gnd nbias pbias startup=1
xr1 vdd x gnd sky130_fd_pr__res_xhigh_po w=0.69 l={(280-0.0592)*rstretch+0.0592}
xm1 y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.7
xm2 nbias y x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xm8 nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm4 y nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xc1 vdd y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xm7 pbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xs1 y kick gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={startup}
xs3 vdd gnd kick nbias nbias biasgen_start
.ends

* weak-inversion beta multiplier, 1:8, over res_high_po
.subckt biasgen_ptat vdd gnd nbias pbias startup=1
xr2 r gnd gnd sky130_fd_pr__res_high_po w=0.35 l=95
xq1 a a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xq2 b a r gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=8
xq3 b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xq4 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xc2 vdd b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
xq5 nbias b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xm8 nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm7 pbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
xs2 b kick gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m={startup}
xs3 vdd gnd kick nbias nbias biasgen_start
.ends
