* strb_buf (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/strb_buf.sp). Models the slice's strobe buffer: ck_e in phase with a, ck_o its
* complement, both td = 12 ps after a crosses vdd/2 at tt (scaled by rfac*cfac as a stand-in for the
* corner's speed), no duty-cycle distortion. Outputs are switched conductances to vdd and vss
* (150 ohm: they drive a sampler, a demux8 and, on ck_e, the div8), so the switching energy is drawn
* from vdd.
* Ports: a (in, rail strobe from the spine); trim_0..trim_5 (in, the ck_o trim: ignored here, so
*   ck_o stays at code 32's timing); ck_e, ck_o (out, rail CMOS); vdd, vss (supply, vdd_rx).
.subckt strb_buf a trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 ck_e ck_o vdd vss
.param td=12p gon=6.7m cin=0.5f
Bc  c vss V=0.5+0.5*tanh(50*(v(a,vss)-0.5*v(vdd,vss)))         ; threshold at vdd/2, normalised 0..1
Rd  c cd {1k*rfac}                                             ; delay RC: R
Cd  cd vss {td/0.69/1k*cfac}                                   ; delay RC: tau = td/0.69
Beu vdd ck_e I={gon}*v(vdd,ck_e)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_e pull-up
Bed ck_e vss I={gon}*v(ck_e,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_e pull-down
Bou vdd ck_o I={gon}*v(vdd,ck_o)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_o pull-up
Bod ck_o vss I={gon}*v(ck_o,vss)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; ck_o pull-down
Cin_a a vss {cin*cfac}                                         ; input gate load, about 12 fins
Cw_a    a    vss {0.15f*cfac*wlf}
Cw_ck_e ck_e vss {0.15f*cfac*wlf}
Cw_ck_o ck_o vss {0.15f*cfac*wlf}
Cw_c    c    vss {0.15f*cfac*wlf}
Cw_cd   cd   vss {0.15f*cfac*wlf}
.ends strb_buf
