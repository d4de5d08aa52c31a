* demux8: 1:8 deserialiser of one sampler. An 8-stage shift register of dff on ck rising: the first
* stage captures the sampler's output on the next rising edge of the same strobe phase, 156 ps after
* the edge that made the decision (DR9); eight dff load the register on rck rising. q_0 is the oldest
* of the 8 bits, q_7 the newest; each q_k holds for one rck period.
* Ports: din (in, sampler q), ck (in, the sampler's strobe phase, rail 6.4 GHz), rck (in, div8's
* word clock, rail 800 MHz), q_0..q_7 (out, rail CMOS, to the checker), vdd vss (supply vdd_rx).
* Leaves: dff. Routes at 0.2 fF/um x cfac x wlf: stage to stage 2 um, each stage to its load flop
* 3 um, ck and rck along 8 flops 10 um each.
.subckt demux8 din ck rck q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 vdd vss
Xs0 din ck s0 sb0 vdd vss dff ; shift stage 0: holds the bit sampled 1 ck periods ago
Xs1 s0 ck s1 sb1 vdd vss dff ; shift stage 1: holds the bit sampled 2 ck periods ago
Xs2 s1 ck s2 sb2 vdd vss dff ; shift stage 2: holds the bit sampled 3 ck periods ago
Xs3 s2 ck s3 sb3 vdd vss dff ; shift stage 3: holds the bit sampled 4 ck periods ago
Xs4 s3 ck s4 sb4 vdd vss dff ; shift stage 4: holds the bit sampled 5 ck periods ago
Xs5 s4 ck s5 sb5 vdd vss dff ; shift stage 5: holds the bit sampled 6 ck periods ago
Xs6 s5 ck s6 sb6 vdd vss dff ; shift stage 6: holds the bit sampled 7 ck periods ago
Xs7 s6 ck s7 sb7 vdd vss dff ; shift stage 7: holds the bit sampled 8 ck periods ago
Xl0 s7 rck q_0 lb0 vdd vss dff ; load: q_0 from stage 7
Xl1 s6 rck q_1 lb1 vdd vss dff ; load: q_1 from stage 6
Xl2 s5 rck q_2 lb2 vdd vss dff ; load: q_2 from stage 5
Xl3 s4 rck q_3 lb3 vdd vss dff ; load: q_3 from stage 4
Xl4 s3 rck q_4 lb4 vdd vss dff ; load: q_4 from stage 3
Xl5 s2 rck q_5 lb5 vdd vss dff ; load: q_5 from stage 2
Xl6 s1 rck q_6 lb6 vdd vss dff ; load: q_6 from stage 1
Xl7 s0 rck q_7 lb7 vdd vss dff ; load: q_7 from stage 0
* routes of the nets this parent adds, and of ck and rck inside it
Cr_s0 s0 vss {1f*cfac*wlf} ; 5 um
Cr_s1 s1 vss {1f*cfac*wlf} ; 5 um
Cr_s2 s2 vss {1f*cfac*wlf} ; 5 um
Cr_s3 s3 vss {1f*cfac*wlf} ; 5 um
Cr_s4 s4 vss {1f*cfac*wlf} ; 5 um
Cr_s5 s5 vss {1f*cfac*wlf} ; 5 um
Cr_s6 s6 vss {1f*cfac*wlf} ; 5 um
Cr_s7 s7 vss {1f*cfac*wlf} ; 5 um
Cr_sb0 sb0 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb1 sb1 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb2 sb2 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb3 sb3 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb4 sb4 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb5 sb5 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb6 sb6 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_sb7 sb7 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb0 lb0 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb1 lb1 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb2 lb2 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb3 lb3 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb4 lb4 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb5 lb5 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb6 lb6 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_lb7 lb7 vss {0.15f*cfac*wlf} ; unused output, local wire
Cr_ck ck vss {2f*cfac*wlf} ; 10 um along the shift stages
Cr_rck rck vss {2f*cfac*wlf} ; 10 um along the load flops
.ends
