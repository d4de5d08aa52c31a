* boost_dly (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/boost_dly.sp). Models the boost delay as design review DR5 fixed it:
*   y  = d after a matched delay tm = 15 ps at tt;
*   yb = not d, 1 + s0 + 2*s1 unit delays of tu = 7 ps at tt after y (so 7 to 28 ps; every
*        setting is inverted). Delays scale with rfac*cfac as a stand-in for the corner's speed
*        (at ss 4 units are 37 ps, under 0.6 UI).
* Outputs are switched conductances to vdd and vss (100 ohm: each drives the 64 predrv inputs,
* about 64 fF), so the switching energy is drawn from vdd.
* How: a threshold at vdd/2, an RC to a0 (tm), four unit stages a1..a4 (threshold, RC of tu/0.69);
* a B-source mux picks a(1 + s0 + 2*s1); y from a0 and yb (inverted) from the mux have identical
* output stages.
* Ports: d (in, rail CMOS data); s0, s1 (in, static rail levels, bdly_0 and bdly_1); y, yb (out,
* rail CMOS to the 64 predrv); vdd, vss (supply, vdd_tx).
.subckt boost_dly d s0 s1 y yb vdd vss
.param tm=15p tu=7p gon=10m cin=0.5f
Bc0 c0 vss V=0.5+0.5*tanh(50*(v(d,vss)-0.5*v(vdd,vss)))        ; threshold at vdd/2, normalised 0..1
Rd0 c0 a0 {1k*rfac}                                            ; matched delay RC: R
Cd0 a0 vss {(tm-2p)/0.69/1k*cfac}                              ; tau = (tm - 2 ps output stage)/0.69
Bc1 c1 vss V=0.5+0.5*tanh(25*(v(a0,vss)-0.5))                  ; unit 1: threshold
Rd1 c1 a1 {1k*rfac}                                            ; unit 1: R
Cd1 a1 vss {tu/0.69/1k*cfac}                                   ; unit 1: tau = tu/0.69
Bc2 c2 vss V=0.5+0.5*tanh(25*(v(a1,vss)-0.5))                  ; unit 2
Rd2 c2 a2 {1k*rfac}
Cd2 a2 vss {tu/0.69/1k*cfac}
Bc3 c3 vss V=0.5+0.5*tanh(25*(v(a2,vss)-0.5))                  ; unit 3
Rd3 c3 a3 {1k*rfac}
Cd3 a3 vss {tu/0.69/1k*cfac}
Bc4 c4 vss V=0.5+0.5*tanh(25*(v(a3,vss)-0.5))                  ; unit 4
Rd4 c4 a4 {1k*rfac}
Cd4 a4 vss {tu/0.69/1k*cfac}
Bm  m vss V=(0.5-0.5*tanh(50*(v(s0,vss)-0.5*v(vdd,vss))))*(0.5-0.5*tanh(50*(v(s1,vss)-0.5*v(vdd,vss))))*v(a1,vss)+(0.5+0.5*tanh(50*(v(s0,vss)-0.5*v(vdd,vss))))*(0.5-0.5*tanh(50*(v(s1,vss)-0.5*v(vdd,vss))))*v(a2,vss)+(0.5-0.5*tanh(50*(v(s0,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(50*(v(s1,vss)-0.5*v(vdd,vss))))*v(a3,vss)+(0.5+0.5*tanh(50*(v(s0,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(50*(v(s1,vss)-0.5*v(vdd,vss))))*v(a4,vss) ; tap 1 + s0 + 2*s1
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(a0,vss)-0.5))) ; y pull-up (true data)
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(a0,vss)-0.5))) ; y pull-down
Bbu vdd yb I={gon}*v(vdd,yb)*(0.5-0.5*tanh(25*(v(m,vss)-0.5))) ; yb pull-up (inverted, delayed)
Bbd yb vss I={gon}*v(yb,vss)*(0.5+0.5*tanh(25*(v(m,vss)-0.5))) ; yb pull-down
Cin_d d vss {cin*cfac}                                         ; input gate load
Cw_d  d  vss {0.15f*cfac*wlf}
Cw_s0 s0 vss {0.15f*cfac*wlf}
Cw_s1 s1 vss {0.15f*cfac*wlf}
Cw_y  y  vss {0.15f*cfac*wlf}
Cw_yb yb vss {0.15f*cfac*wlf}
Cw_c0 c0 vss {0.15f*cfac*wlf}
Cw_a0 a0 vss {0.15f*cfac*wlf}
Cw_c1 c1 vss {0.15f*cfac*wlf}
Cw_a1 a1 vss {0.15f*cfac*wlf}
Cw_c2 c2 vss {0.15f*cfac*wlf}
Cw_a2 a2 vss {0.15f*cfac*wlf}
Cw_c3 c3 vss {0.15f*cfac*wlf}
Cw_a3 a3 vss {0.15f*cfac*wlf}
Cw_c4 c4 vss {0.15f*cfac*wlf}
Cw_a4 a4 vss {0.15f*cfac*wlf}
Cw_m  m  vss {0.15f*cfac*wlf}
.ends boost_dly
