* clk_buf (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/clk_buf.sp). Models a bench clock buffered into the slice: y in phase with a,
* yb its complement, both after the same delay (td = 10 ps at tt, scaled by rfac*cfac as a stand-in
* for the corner's speed), driven from vdd by switched conductances (250 ohm) so the buffer's
* switching energy is drawn from its own supply.
* How: a threshold at vdd/2 (B-source, normalised 0..1 node c), an RC of time constant td/0.69
* (c -> cd: crosses 0.5 after td), then complementary switched conductances to vdd and vss.
* Ports: a (in, rail clock); y, yb (out, rail CMOS); vdd, vss (supply, vdd_tx).
.subckt clk_buf a y yb vdd vss
.param td=10p gon=4m cin=0.5f
Bc  c vss V=0.5+0.5*tanh(50*(v(a,vss)-0.5*v(vdd,vss)))      ; threshold at vdd/2, normalised 0..1
Rd  c cd {1k*rfac}                                            ; delay RC: R
Cd  cd vss {td/0.69/1k*cfac}                                  ; delay RC: tau = td/0.69, c -> cd crosses 0.5 at td
Byu vdd y  I={gon}*v(vdd,y)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-up, 250 ohm when on
Byd y  vss I={gon}*v(y,vss)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))) ; y pull-down, 250 ohm when on
Bbu vdd yb I={gon}*v(vdd,yb)*(0.5-0.5*tanh(25*(v(cd,vss)-0.5))); yb pull-up
Bbd yb vss I={gon}*v(yb,vss)*(0.5+0.5*tanh(25*(v(cd,vss)-0.5))); yb pull-down
Cin_a a vss {cin*cfac}                                        ; input gate load, about a 12-fin inverter (0.043 fF a fin)
Cw_a  a  vss {0.15f*cfac*wlf}
Cw_y  y  vss {0.15f*cfac*wlf}
Cw_yb yb vss {0.15f*cfac*wlf}
Cw_c  c  vss {0.15f*cfac*wlf}
Cw_cd cd vss {0.15f*cfac*wlf}
.ends clk_buf
