* dqs_rx (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/dqs_rx.sp). Models the differential strobe receiver: y is high when inp > inn,
* yb is its complement, both td = 15 ps after the differential crossing at tt (scaled by
* rfac*cfac as a stand-in for the corner's speed); a 10 mV differential is enough to switch.
* Outputs are switched conductances to vdd and vss (250 ohm), so the switching energy is drawn
* from vdd; the inputs carry a gate load only (no termination: the bench terminates the pair).
* Ports: inp, inn (in, differential strobe after the trace pair); y, yb (out, rail CMOS);
* vdd, vss (supply, vdd_dqs).
.subckt dqs_rx inp inn y yb vdd vss
.param td=15p gon=4m cin=0.5f
Bc  c vss V=0.5+0.5*tanh(200*v(inp,inn))                       ; differential comparison, normalised 0..1
Rd  c cd {1k*rfac}                                             ; delay RC: R
Cd  cd vss {td/0.69/1k*cfac}                                   ; delay RC: tau = td/0.69
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-up
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-down
Bbu vdd yb I={gon}*v(vdd,yb)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))); yb pull-up
Bbd yb vss I={gon}*v(yb,vss)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))); yb pull-down
Cin_inp inp vss {cin*cfac}                                     ; input pair gate load
Cin_inn inn vss {cin*cfac}
Cw_inp inp vss {0.15f*cfac*wlf}
Cw_inn inn vss {0.15f*cfac*wlf}
Cw_y   y   vss {0.15f*cfac*wlf}
Cw_yb  yb  vss {0.15f*cfac*wlf}
Cw_c   c   vss {0.15f*cfac*wlf}
Cw_cd  cd  vss {0.15f*cfac*wlf}
.ends dqs_rx
