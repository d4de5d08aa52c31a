* dff (behavioural): the behavioural stand-in used to close the lane before the transistor block
* (spice/cells/dff.sp). Models a master-slave flip-flop on the rising edge of ck: q takes d as it
* was at the rising edge, qb = not q. Clock-to-q about 19 ps at tt, as the transistor dff (19.1 ps
* rising into 1.5 fF at tt), scaled by rfac*cfac as a stand-in for the corner's speed; setup and
* hold about 2 ps (the master tracks d with a 1 ps time constant while ck is low and is frozen as
* ck rises).
* How: master m (normalised) tracks d while ck is low, slave s tracks m while ck is high (B-source
* currents into capacitors); an RC of 18 ps/0.69; outputs are switched conductances (500 ohm).
* Ports: d (in, rail CMOS); ck (in, rail clock); q, qb (out, rail CMOS); vdd, vss (supply).
.subckt dff d ck q qb vdd vss
.param tcq=18p gon=2m cin=0.3f
Bm  vss m I=1m*((0.5+0.5*tanh(50*(v(d,vss)-0.5*v(vdd,vss))))-v(m,vss))*(0.5-0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss)))) ; master: tracks d while ck low
Cm  m vss 1f                                                   ; master storage (normalised node, not a wire)
Bs  vss s I=1m*((0.5+0.5*tanh(25*(v(m,vss)-0.5)))-v(s,vss))*(0.5+0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss)))) ; slave: tracks m while ck high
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
Cw_d  d  vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_q  q  vss {0.15f*cfac*wlf}
Cw_qb qb vss {0.15f*cfac*wlf}
Cw_m  m  vss {0.15f*cfac*wlf}
Cw_s  s  vss {0.15f*cfac*wlf}
Cw_sb sb vss {0.15f*cfac*wlf}
Cw_sd sd vss {0.15f*cfac*wlf}
.ends dff
