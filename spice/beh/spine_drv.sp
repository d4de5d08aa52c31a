* spine_drv (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/spine_drv.sp). Models the strobe path's spine driver: y in phase with a,
* td = 15 ps after a crosses vdd/2 at tt (scaled by rfac*cfac as a stand-in for the corner's speed),
* through switched conductances of 60 ohm to vdd and vss, so the edge on the spine (about 155 fF)
* and its energy, drawn from vdd, follow the load.
* Ports: a (in, rail strobe from dly_line); y (out, rail strobe onto the spine); vdd, vss (supply
* vdd_dqs).
.subckt spine_drv a y vdd vss
.param td=15p gon=16.7m cin=0.3f
Bc  c vss V=0.5+0.5*tanh(50*(v(a,vss)-0.5*v(vdd,vss)))         ; threshold at vdd/2, normalised 0..1
Rd  c cd {1k*rfac}                                             ; delay RC: R
Cd  cd vss {(td-6p)/0.69/1k*cfac}                              ; tau = (td - 6 ps of output edge into the spine)/0.69
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-up, 60 ohm
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-down, 60 ohm
Cin_a a vss {cin*cfac}                                         ; input gate load
Cw_a  a  vss {0.15f*cfac*wlf}
Cw_y  y  vss {0.15f*cfac*wlf}
Cw_c  c  vss {0.15f*cfac*wlf}
Cw_cd cd vss {0.15f*cfac*wlf}
.ends spine_drv
