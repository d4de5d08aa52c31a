* dly_cell (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/dly_cell.sp). Models one section of the switched-load delay line: y in phase
* with a, delayed by td0 + n x tstep, n the number of ctl bits that are high (0 to 4), with
* td0 = 5 ps and tstep = 1.3 ps at tt (scaled by rfac*cfac as a stand-in for the corner's speed);
* rising and falling edges are delayed alike (no duty-cycle distortion). Each added load adds one
* step, so the line of 32 cells is monotonic by construction.
* How: a threshold at vdd/2 (normalised node c), then a B-source current into a capacitor whose
* time constant is (td0 - 1 ps + n tstep)/0.69, then switched-conductance outputs (500 ohm).
* Loads: 0.2 fF on a (an inverter input) and on each ctl (a switch gate).
* Ports: a (in, rail strobe); y (out, rail strobe, in phase with a); ctl_0..ctl_3 (in, static rail
* levels, thermometer: a load is on while its bit is high); vdd, vss (supply vdd_dqs).
.subckt dly_cell a y ctl_0 ctl_1 ctl_2 ctl_3 vdd vss
.param td0=5p tstep=1.3p gon=2m cin=0.2f
Bn  n vss V=(0.5+0.5*tanh(50*(v(ctl_0,vss)-0.5*v(vdd,vss))))+(0.5+0.5*tanh(50*(v(ctl_1,vss)-0.5*v(vdd,vss))))+(0.5+0.5*tanh(50*(v(ctl_2,vss)-0.5*v(vdd,vss))))+(0.5+0.5*tanh(50*(v(ctl_3,vss)-0.5*v(vdd,vss)))) ; loads on, 0..4
Bc  c vss V=0.5+0.5*tanh(50*(v(a,vss)-0.5*v(vdd,vss)))          ; threshold at vdd/2, normalised 0..1
Bd  vss cd I=(v(c,vss)-v(cd,vss))*0.69*{100f*cfac}/({rfac*cfac}*({td0}-1p+{tstep}*v(n,vss))) ; charges cd with tau = (td0 - 1 ps + n tstep)/0.69 x rfac*cfac
Cd  cd vss {100f*cfac}                                          ; delay capacitor (normalised node, not a wire)
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-up
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-down
Cin_a a vss {cin*cfac}                                          ; input gate load
Cin_ctl_0 ctl_0 vss {cin*cfac}                                  ; switch gate loads
Cin_ctl_1 ctl_1 vss {cin*cfac}
Cin_ctl_2 ctl_2 vss {cin*cfac}
Cin_ctl_3 ctl_3 vss {cin*cfac}
Cw_a     a     vss {0.15f*cfac*wlf}
Cw_y     y     vss {0.15f*cfac*wlf}
Cw_ctl_0 ctl_0 vss {0.15f*cfac*wlf}
Cw_ctl_1 ctl_1 vss {0.15f*cfac*wlf}
Cw_ctl_2 ctl_2 vss {0.15f*cfac*wlf}
Cw_ctl_3 ctl_3 vss {0.15f*cfac*wlf}
Cw_n     n     vss {0.15f*cfac*wlf}
Cw_c     c     vss {0.15f*cfac*wlf}
Cw_cd    cd    vss {0.15f*cfac*wlf}
.ends dly_cell
