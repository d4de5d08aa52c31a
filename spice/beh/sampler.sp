* sampler (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/sampler.sp). Models a clocked comparison: on the rising edge of ck, q = 1 if
* inp > inn (2 mV is a full decision), qb = not q; q and qb are held for the full period, until
* the next rising edge. Clock-to-q about 30 ps at tt (scaled by rfac*cfac as a stand-in for the
* corner's speed); the input is tracked with a 1 ps time constant while ck is low and frozen as ck
* rises (hold about 1 ps, aperture about 2 ps). No noise or kickback. The offset trim is linear:
* the trip moves by ofs_step (the mean step of the trim table at tt) for each code above 32.
* How: master m (normalised) tracks the comparison while ck is low and holds while ck is high;
* slave s tracks m while ck is high and holds while ck is low (both B-source currents into a
* capacitor); an RC of 28 ps/0.69 sets clock-to-q; outputs are switched conductances (330 ohm).
* Loads: 0.7 fF gate load on inp and inn (16-fin pair at 0.043 fF a fin), 0.7 fF on ck.
* Ports: inp (in, data), inn (in, vref), ck (in, rail strobe ck_e or ck_o); ofs_0..ofs_5 (in, static
* rail levels, offset trim code, 32 nominal); q, qb (out, rail CMOS);
* vdd, vss (supply, vdd_rx).
.subckt sampler inp inn ck ofs_0 ofs_1 ofs_2 ofs_3 ofs_4 ofs_5 q qb vdd vss
.param tcq=28p gon=3m cin=0.7f ofs_step=2.1m
Bofs ofs vss V=ofs_step*(-32+1*(0.5+0.5*tanh(50*(v(ofs_0,vss)-0.5*v(vdd,vss))))+2*(0.5+0.5*tanh(50*(v(ofs_1,vss)-0.5*v(vdd,vss))))+4*(0.5+0.5*tanh(50*(v(ofs_2,vss)-0.5*v(vdd,vss))))+8*(0.5+0.5*tanh(50*(v(ofs_3,vss)-0.5*v(vdd,vss))))+16*(0.5+0.5*tanh(50*(v(ofs_4,vss)-0.5*v(vdd,vss))))+32*(0.5+0.5*tanh(50*(v(ofs_5,vss)-0.5*v(vdd,vss))))) ; trim offset, volts
Bm  vss m I=1m*((0.5+0.5*tanh(500*(v(inp,inn)-v(ofs,vss))))-v(m,vss))*(0.5-0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss)))) ; master: tracks the comparison while ck low (1 kohm into 1 fF)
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
Cin_inp inp vss {cin*cfac}                                     ; input pair gate loads
Cin_inn inn vss {cin*cfac}
Cin_ck  ck  vss {cin*cfac}                                     ; clock gate load (16-fin tail)
Cw_inp inp vss {0.15f*cfac*wlf}
Cw_inn inn vss {0.15f*cfac*wlf}
Cw_ck  ck  vss {0.15f*cfac*wlf}
Cw_q   q   vss {0.15f*cfac*wlf}
Cw_qb  qb  vss {0.15f*cfac*wlf}
Cw_m   m   vss {0.15f*cfac*wlf}
Cw_s   s   vss {0.15f*cfac*wlf}
Cw_sb  sb  vss {0.15f*cfac*wlf}
Cw_sd  sd  vss {0.15f*cfac*wlf}
Cw_ofs ofs vss {0.15f*cfac*wlf}
Cw_ofs_0 ofs_0 vss {0.15f*cfac*wlf}
Cw_ofs_1 ofs_1 vss {0.15f*cfac*wlf}
Cw_ofs_2 ofs_2 vss {0.15f*cfac*wlf}
Cw_ofs_3 ofs_3 vss {0.15f*cfac*wlf}
Cw_ofs_4 ofs_4 vss {0.15f*cfac*wlf}
Cw_ofs_5 ofs_5 vss {0.15f*cfac*wlf}
.ends sampler
