* sampler (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/sampler.sp). Models a clocked comparison: on the rising edge of ck, q = 1 if
* inp > inn (2 mV is a full decision), qb = not q; q and qb are held for the full period, until
* the next rising edge. Clock-to-q about 30 ps at tt (scaled by rfac*cfac as a stand-in for the
* corner's speed); the input is tracked with a 1 ps time constant while ck is low and frozen as ck
* rises (hold about 1 ps, aperture about 2 ps). No offset, noise or kickback.
* How: master m (normalised) tracks the comparison while ck is low and holds while ck is high;
* slave s tracks m while ck is high and holds while ck is low (both B-source currents into a
* capacitor); an RC of 28 ps/0.69 sets clock-to-q; outputs are switched conductances (330 ohm).
* Loads: 0.7 fF gate load on inp and inn (16-fin pair at 0.043 fF a fin), 0.7 fF on ck.
* Ports: inp (in, data), inn (in, vref), ck (in, rail strobe ck_e or ck_o); trd_0..4, tru_0..4, trus
* (in, the offset trim's static bits, unused here); q, qb (out, rail CMOS); vdd, vss (supply, vdd_rx).
.subckt sampler inp inn ck trd_0 trd_1 trd_2 trd_3 trd_4 tru_0 tru_1 tru_2 tru_3 tru_4 trus q qb vdd vss
.param tcq=28p gon=3m cin=0.7f
Bm  vss m I=1m*((0.5+0.5*tanh(500*v(inp,inn)))-v(m,vss))*(0.5-0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss)))) ; master: tracks the comparison while ck low (1 kohm into 1 fF)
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
Cw_trd_0 trd_0 vss {0.15f*cfac*wlf}
Cw_trd_1 trd_1 vss {0.15f*cfac*wlf}
Cw_trd_2 trd_2 vss {0.15f*cfac*wlf}
Cw_trd_3 trd_3 vss {0.15f*cfac*wlf}
Cw_trd_4 trd_4 vss {0.15f*cfac*wlf}
Cw_tru_0 tru_0 vss {0.15f*cfac*wlf}
Cw_tru_1 tru_1 vss {0.15f*cfac*wlf}
Cw_tru_2 tru_2 vss {0.15f*cfac*wlf}
Cw_tru_3 tru_3 vss {0.15f*cfac*wlf}
Cw_tru_4 tru_4 vss {0.15f*cfac*wlf}
Cw_trus trus vss {0.15f*cfac*wlf}
.ends sampler
