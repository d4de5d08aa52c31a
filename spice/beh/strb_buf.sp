* strb_buf (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/strb_buf.sp). Models the slice's strobe buffer: ck_e in phase with a, ck_o its
* complement. Both fall td = 12 ps after a crosses vdd/2 and rise tdr = 30 ps after it at trim code
* 32, as the transistor cell delays its rising edges by the trim's own load; ck_o's rising edge
* moves by tstep a trim code (binary, trim_0 first, code 32 nominal, a higher code later). Delays
* scale with rfac*cfac as a stand-in for the corner's speed. Outputs are switched conductances to
* vdd and vss (150 ohm: they drive a sampler, a demux8 and, on ck_e, the div8), so the switching
* energy is drawn from vdd.
* Ports: a (in, rail strobe from the spine); trim_0..trim_5 (in, the ck_o trim); ck_e, ck_o (out,
*   rail CMOS); vdd, vss (supply, vdd_rx).
.subckt strb_buf a trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 ck_e ck_o vdd vss
.param td=12p tdr=30p tstep=0.55p gon=6.7m cin=0.5f
Bc  c vss V=0.5+0.5*tanh(50*(v(a,vss)-0.5*v(vdd,vss)))         ; threshold at vdd/2, normalised 0..1
Bcode code vss V=(v(trim_0,vss)+2*v(trim_1,vss)+4*v(trim_2,vss)+8*v(trim_3,vss)+16*v(trim_4,vss)+32*v(trim_5,vss))/v(vdd,vss)
Rd  c cd {1k*rfac}                                             ; falling edges: R
Cd  cd vss {td/0.69/1k*cfac}                                   ; falling edges: tau = td/0.69
* pull-up gates: charged through tdr (ck_e) or the trimmed delay (ck_o), emptied through td, so a
* pull-up never overlaps its pull-down
Bue c ue I=(v(c,vss)-v(ue,vss))/(1k*rfac)*(v(c,vss)>v(ue,vss) ? td/tdr : 1)
Cue ue vss {td/0.69/1k*cfac}
Buo cb uo I=(v(cb,vss)-v(uo,vss))/(1k*rfac)*(v(cb,vss)>v(uo,vss) ? td/(tdr+(v(code,vss)-32)*tstep) : 1)
Cuo uo vss {td/0.69/1k*cfac}
Bcb cb vss V=1-v(c,vss)
Beu vdd ck_e I={gon}*v(vdd,ck_e)*(0.5+0.5*tanh(25*(v(ue,vss)-0.5))) ; ck_e pull-up
Bed ck_e vss I={gon}*v(ck_e,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_e pull-down
Bou vdd ck_o I={gon}*v(vdd,ck_o)*(0.5+0.5*tanh(25*(v(uo,vss)-0.5))) ; ck_o pull-up
Bod ck_o vss I={gon}*v(ck_o,vss)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_o pull-down
Cin_a a vss {cin*cfac}                                         ; input gate load, about 12 fins
Cw_a    a    vss {0.15f*cfac*wlf}
Cw_ck_e ck_e vss {0.15f*cfac*wlf}
Cw_ck_o ck_o vss {0.15f*cfac*wlf}
Cw_c    c    vss {0.15f*cfac*wlf}
Cw_cd   cd   vss {0.15f*cfac*wlf}
Cw_ue   ue   vss {0.15f*cfac*wlf}
Cw_uo   uo   vss {0.15f*cfac*wlf}
.ends strb_buf
