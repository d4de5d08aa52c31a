* ser_mux2 (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/ser_mux2.sp). Models the 2:1 serializer mux: y = d0 while ck is high and
* y = d1 while ck is low, d1 taken through a half-cycle latch that is transparent while ck is high
* and holds while ck is low, so d1 may change during the low phase without a glitch on y.
* Delay from a ck edge (or from d0 while ck is high) to y: td = 16 ps at tt (the transistor mux's
* 17 ps at its pins, ambl/txclk.py T_M_PS), scaled by rfac*cfac as a stand-in for the corner's
* speed; the output is switched conductances to vdd and vss (400 ohm), so its switching energy is
* drawn from vdd. ckb is only a load here (the transistor mux uses it).
* How: latch node l (normalised 0..1) tracks d1 with a 2 ps time constant while ck is high and
* holds while ck is low (B-source current into a capacitor); c = ck ? d0 : l; RC of td/0.69; output.
* Ports: d0, d1 (in, rail CMOS); ck, ckb (in, rail clock and its complement); y (out, rail CMOS);
* vdd, vss (supply, vdd_tx).
.subckt ser_mux2 d0 d1 ck ckb y vdd vss
.param td=16p gon=2.5m cin=0.3f
Bl  vss l I=0.5m*((0.5+0.5*tanh(50*(v(d1,vss)-0.5*v(vdd,vss))))-v(l,vss))*(0.5+0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss)))) ; latch: tracks d1 while ck high (2 kohm into 1 fF: 2 ps), holds while ck low
Cl  l vss 1f                                                   ; latch storage (normalised node, not a wire)
Bc  c vss V=(0.5+0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(50*(v(d0,vss)-0.5*v(vdd,vss))))+(0.5-0.5*tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(l,vss)-0.5))) ; ck ? d0 : latched d1
Rd  c cd {1k*rfac}                                             ; delay RC: R
Cd  cd vss {td/0.69/1k*cfac}                                   ; delay RC: tau = td/0.69, c -> cd crosses 0.5 at td
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-up, 400 ohm when on
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-down, 400 ohm when on
Cin_d0  d0  vss {cin*cfac}                                     ; input gate loads, about 6 fins (0.043 fF a fin)
Cin_d1  d1  vss {cin*cfac}
Cin_ck  ck  vss {cin*cfac}
Cin_ckb ckb vss {cin*cfac}
Cw_d0  d0  vss {0.15f*cfac*wlf}
Cw_d1  d1  vss {0.15f*cfac*wlf}
Cw_ck  ck  vss {0.15f*cfac*wlf}
Cw_ckb ckb vss {0.15f*cfac*wlf}
Cw_y   y   vss {0.15f*cfac*wlf}
Cw_l   l   vss {0.15f*cfac*wlf}
Cw_c   c   vss {0.15f*cfac*wlf}
Cw_cd  cd  vss {0.15f*cfac*wlf}
.ends ser_mux2
