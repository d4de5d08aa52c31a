* dffr (behavioural): the behavioural stand-in used to close the lane before the transistor block
* (spice/cells/dffr.sp). Models a master-slave flip-flop on the rising edge of ck with an
* asynchronous active-low clear: while rn is low, master and slave are pulled to 0 (time constant
* 0.5 ps), so q = 0 and qb = 1 about 17 ps later whatever ck does; with rn high it is the dff.
* Clock-to-q about 17 ps at tt, as the transistor dffr (16.4 ps rising into 1.5 fF at tt), scaled
* by rfac*cfac as a stand-in for the corner's speed; setup and hold about 2 ps.
* How: as the behavioural dff, plus a clear current on each storage node gated by rn low.
* Ports: d (in, rail CMOS); ck (in, rail clock); rn (in, rail CMOS, low clears); q, qb (out, rail
* CMOS); vdd, vss (supply).
.subckt dffr d ck rn q qb vdd vss
.param tcq=15p gon=2m cin=0.3f
Bm  vss m I=1m*((0.5+0.5*tanh(50*(v(d,vss)-0.5*v(vdd,vss))))-v(m,vss))*(0.5-0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))-2m*v(m,vss)*(0.5-0.5*tanh(50*(v(rn,vss)-0.5*v(vdd,vss)))) ; master: tracks d while ck low; cleared while rn low
Cm  m vss 1f                                                   ; master storage (normalised node, not a wire)
Bs  vss s I=1m*((0.5+0.5*tanh(25*(v(m,vss)-0.5)))-v(s,vss))*(0.5+0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))-2m*v(s,vss)*(0.5-0.5*tanh(50*(v(rn,vss)-0.5*v(vdd,vss)))) ; slave: tracks m while ck high; cleared while rn low
Cs  s vss 1f                                                   ; slave storage (normalised node, not a wire)
Bsb sb vss V=0.5+0.5*tanh(25*(v(s,vss)-0.5))                   ; buffer of the slave into the RC (no load on s)
Rd  sb sd {1k*rfac}                                            ; clock-to-q RC: R
Cd  sd vss {tcq/0.69/1k*cfac}                                  ; tau = tcq/0.69
Bqu vdd q  I={gon}*v(vdd,q)*(0.5+0.5*tanh(25*(v(sd,vss)-0.5))) ; q pull-up
Bqd q  vss I={gon}*v(q,vss)*(0.5-0.5*tanh(25*(v(sd,vss)-0.5))) ; q pull-down
Bbu vdd qb I={gon}*v(vdd,qb)*(0.5-0.5*tanh(25*(v(sd,vss)-0.5))); qb pull-up
Bbd qb vss I={gon}*v(qb,vss)*(0.5+0.5*tanh(25*(v(sd,vss)-0.5))); qb pull-down
Cin_d  d  vss {cin*cfac}                                       ; input gate loads, about 6 fins
Cin_ck ck vss {cin*cfac}
Cin_rn rn vss {cin*cfac}
Cw_d  d  vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_rn rn vss {0.15f*cfac*wlf}
Cw_q  q  vss {0.15f*cfac*wlf}
Cw_qb qb vss {0.15f*cfac*wlf}
Cw_m  m  vss {0.15f*cfac*wlf}
Cw_s  s  vss {0.15f*cfac*wlf}
Cw_sb sb vss {0.15f*cfac*wlf}
Cw_sd sd vss {0.15f*cfac*wlf}
.ends dffr
