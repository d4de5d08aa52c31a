* div8: the slice's one word-clock divider (DR1). A 3-bit binary ripple down-counter of dffr: stage 0
* toggles on every ck rising edge, stage k+1 on the rising edge of stage k's q (q is one gate faster
* than qb), so every one of the 8 states is a count and none is illegal; rn low clears all three
* asynchronously (count 0; the first ck edge after release goes to 7, rck high).
* rck is the top bit: ck/8, 50 % duty, rising three flip-flop delays after a rising edge of ck
* (78 ps at ss, 49 ps at ff: python3 benches/blocks/demux.py), so the demuxes load after the shift
* of the demux on ck's phase and before the shift of the other one. Which phase ck is decides the
* word map (receiver design notes, entry 5): on ck_o, bit 2i = demux8_e.q_i; on ck_e, bit 2i =
* demux8_o.q_i.
* Ports: ck (in, ck_o or ck_e, rail 6.4 GHz), rn (in, rail, low clears; from seq), rck (out, rail
* 800 MHz, to both demux8), vdd vss (supply vdd_rx).
* Leaves: dffr. Routes at 0.2 fF/um x cfac x wlf: counter nets 2 um, rck to both demuxes 20 um.
.subckt div8 ck rn rck vdd vss
Xb0 qb0 ck rn q0 qb0 vdd vss dffr       ; bit 0: toggles on ck
Xb1 qb1 q0 rn q1 qb1 vdd vss dffr       ; bit 1: toggles when bit 0 rises (down count)
Xb2 qb2 q1 rn rck qb2 vdd vss dffr      ; bit 2 = rck: toggles when bit 1 rises
* routes of the nets this parent adds
Cr_q0 q0 vss {0.4f*cfac*wlf}
Cr_qb0 qb0 vss {0.4f*cfac*wlf}
Cr_q1 q1 vss {0.4f*cfac*wlf}
Cr_qb1 qb1 vss {0.4f*cfac*wlf}
Cr_qb2 qb2 vss {0.4f*cfac*wlf}
Cr_rck rck vss {4f*cfac*wlf}
.ends
