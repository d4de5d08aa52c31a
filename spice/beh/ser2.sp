* ser2 (behavioural): the behavioural stand-in used to close the lane before the transistor block
* (spice/gen/ser2.sp, synthesised from rtl/ser2.sv). Models rtl/ser2.sv cycle for cycle:
*   word register: the 16-bit word d16 captured on the rising edge of clk800;
*   half select by the level of clk800: high selects word bits 7:0, low selects bits 15:8;
*   output register: q_k loaded on the rising edge of clk1600, so q_k gives word bit k for the
*   clk1600 period after the edge inside clk800 high, then bit k+8 for the next.
* Clock-to-q of the output register 40 ps at tt (a kit DFF and inverter), scaled by rfac*cfac as a
* stand-in for the corner's speed; setup and hold about 2 ps. Outputs are switched conductances
* (1 kohm, a kit x1 inverter) so the switching energy is drawn from vdd.
* How: each flip-flop is a master (tracks its input while the clock is low) and a slave (tracks
* the master while the clock is high), B-source currents into 1 fF normalised storage nodes.
* Ports: d16_0..d16_15 (in, rail CMOS, word bit 0 = d16_0); clk800 (in, 800 MHz rail clock);
* clk1600 (in, 1.6 GHz rail clock, rising 312.5 ps after clk800 rising); q_0..q_7 (out, rail
* CMOS); vdd, vss (supply, vdd_tx).
.subckt ser2 d16_0 d16_1 d16_2 d16_3 d16_4 d16_5 d16_6 d16_7 d16_8 d16_9 d16_10 d16_11 d16_12 d16_13 d16_14 d16_15 clk800 clk1600 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 vdd vss
.param tcq=40p gon=1m cin=0.3f
* word register on clk800 rising
Bwm0 vss wm0 I=1m*((0.5+0.5*tanh(50*(v(d16_0,vss)-0.5*v(vdd,vss))))-v(wm0,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 0: master tracks d16_0 while clk800 low
Cwm0 wm0 vss 1f ; master storage (normalised node)
Bws0 vss ws0 I=1m*((0.5+0.5*tanh(25*(v(wm0,vss)-0.5)))-v(ws0,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 0: slave tracks the master while clk800 high
Cws0 ws0 vss 1f ; slave storage (normalised node)
Bwm1 vss wm1 I=1m*((0.5+0.5*tanh(50*(v(d16_1,vss)-0.5*v(vdd,vss))))-v(wm1,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 1: master tracks d16_1 while clk800 low
Cwm1 wm1 vss 1f ; master storage (normalised node)
Bws1 vss ws1 I=1m*((0.5+0.5*tanh(25*(v(wm1,vss)-0.5)))-v(ws1,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 1: slave tracks the master while clk800 high
Cws1 ws1 vss 1f ; slave storage (normalised node)
Bwm2 vss wm2 I=1m*((0.5+0.5*tanh(50*(v(d16_2,vss)-0.5*v(vdd,vss))))-v(wm2,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 2: master tracks d16_2 while clk800 low
Cwm2 wm2 vss 1f ; master storage (normalised node)
Bws2 vss ws2 I=1m*((0.5+0.5*tanh(25*(v(wm2,vss)-0.5)))-v(ws2,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 2: slave tracks the master while clk800 high
Cws2 ws2 vss 1f ; slave storage (normalised node)
Bwm3 vss wm3 I=1m*((0.5+0.5*tanh(50*(v(d16_3,vss)-0.5*v(vdd,vss))))-v(wm3,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 3: master tracks d16_3 while clk800 low
Cwm3 wm3 vss 1f ; master storage (normalised node)
Bws3 vss ws3 I=1m*((0.5+0.5*tanh(25*(v(wm3,vss)-0.5)))-v(ws3,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 3: slave tracks the master while clk800 high
Cws3 ws3 vss 1f ; slave storage (normalised node)
Bwm4 vss wm4 I=1m*((0.5+0.5*tanh(50*(v(d16_4,vss)-0.5*v(vdd,vss))))-v(wm4,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 4: master tracks d16_4 while clk800 low
Cwm4 wm4 vss 1f ; master storage (normalised node)
Bws4 vss ws4 I=1m*((0.5+0.5*tanh(25*(v(wm4,vss)-0.5)))-v(ws4,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 4: slave tracks the master while clk800 high
Cws4 ws4 vss 1f ; slave storage (normalised node)
Bwm5 vss wm5 I=1m*((0.5+0.5*tanh(50*(v(d16_5,vss)-0.5*v(vdd,vss))))-v(wm5,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 5: master tracks d16_5 while clk800 low
Cwm5 wm5 vss 1f ; master storage (normalised node)
Bws5 vss ws5 I=1m*((0.5+0.5*tanh(25*(v(wm5,vss)-0.5)))-v(ws5,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 5: slave tracks the master while clk800 high
Cws5 ws5 vss 1f ; slave storage (normalised node)
Bwm6 vss wm6 I=1m*((0.5+0.5*tanh(50*(v(d16_6,vss)-0.5*v(vdd,vss))))-v(wm6,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 6: master tracks d16_6 while clk800 low
Cwm6 wm6 vss 1f ; master storage (normalised node)
Bws6 vss ws6 I=1m*((0.5+0.5*tanh(25*(v(wm6,vss)-0.5)))-v(ws6,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 6: slave tracks the master while clk800 high
Cws6 ws6 vss 1f ; slave storage (normalised node)
Bwm7 vss wm7 I=1m*((0.5+0.5*tanh(50*(v(d16_7,vss)-0.5*v(vdd,vss))))-v(wm7,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 7: master tracks d16_7 while clk800 low
Cwm7 wm7 vss 1f ; master storage (normalised node)
Bws7 vss ws7 I=1m*((0.5+0.5*tanh(25*(v(wm7,vss)-0.5)))-v(ws7,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 7: slave tracks the master while clk800 high
Cws7 ws7 vss 1f ; slave storage (normalised node)
Bwm8 vss wm8 I=1m*((0.5+0.5*tanh(50*(v(d16_8,vss)-0.5*v(vdd,vss))))-v(wm8,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 8: master tracks d16_8 while clk800 low
Cwm8 wm8 vss 1f ; master storage (normalised node)
Bws8 vss ws8 I=1m*((0.5+0.5*tanh(25*(v(wm8,vss)-0.5)))-v(ws8,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 8: slave tracks the master while clk800 high
Cws8 ws8 vss 1f ; slave storage (normalised node)
Bwm9 vss wm9 I=1m*((0.5+0.5*tanh(50*(v(d16_9,vss)-0.5*v(vdd,vss))))-v(wm9,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 9: master tracks d16_9 while clk800 low
Cwm9 wm9 vss 1f ; master storage (normalised node)
Bws9 vss ws9 I=1m*((0.5+0.5*tanh(25*(v(wm9,vss)-0.5)))-v(ws9,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 9: slave tracks the master while clk800 high
Cws9 ws9 vss 1f ; slave storage (normalised node)
Bwm10 vss wm10 I=1m*((0.5+0.5*tanh(50*(v(d16_10,vss)-0.5*v(vdd,vss))))-v(wm10,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 10: master tracks d16_10 while clk800 low
Cwm10 wm10 vss 1f ; master storage (normalised node)
Bws10 vss ws10 I=1m*((0.5+0.5*tanh(25*(v(wm10,vss)-0.5)))-v(ws10,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 10: slave tracks the master while clk800 high
Cws10 ws10 vss 1f ; slave storage (normalised node)
Bwm11 vss wm11 I=1m*((0.5+0.5*tanh(50*(v(d16_11,vss)-0.5*v(vdd,vss))))-v(wm11,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 11: master tracks d16_11 while clk800 low
Cwm11 wm11 vss 1f ; master storage (normalised node)
Bws11 vss ws11 I=1m*((0.5+0.5*tanh(25*(v(wm11,vss)-0.5)))-v(ws11,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 11: slave tracks the master while clk800 high
Cws11 ws11 vss 1f ; slave storage (normalised node)
Bwm12 vss wm12 I=1m*((0.5+0.5*tanh(50*(v(d16_12,vss)-0.5*v(vdd,vss))))-v(wm12,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 12: master tracks d16_12 while clk800 low
Cwm12 wm12 vss 1f ; master storage (normalised node)
Bws12 vss ws12 I=1m*((0.5+0.5*tanh(25*(v(wm12,vss)-0.5)))-v(ws12,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 12: slave tracks the master while clk800 high
Cws12 ws12 vss 1f ; slave storage (normalised node)
Bwm13 vss wm13 I=1m*((0.5+0.5*tanh(50*(v(d16_13,vss)-0.5*v(vdd,vss))))-v(wm13,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 13: master tracks d16_13 while clk800 low
Cwm13 wm13 vss 1f ; master storage (normalised node)
Bws13 vss ws13 I=1m*((0.5+0.5*tanh(25*(v(wm13,vss)-0.5)))-v(ws13,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 13: slave tracks the master while clk800 high
Cws13 ws13 vss 1f ; slave storage (normalised node)
Bwm14 vss wm14 I=1m*((0.5+0.5*tanh(50*(v(d16_14,vss)-0.5*v(vdd,vss))))-v(wm14,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 14: master tracks d16_14 while clk800 low
Cwm14 wm14 vss 1f ; master storage (normalised node)
Bws14 vss ws14 I=1m*((0.5+0.5*tanh(25*(v(wm14,vss)-0.5)))-v(ws14,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 14: slave tracks the master while clk800 high
Cws14 ws14 vss 1f ; slave storage (normalised node)
Bwm15 vss wm15 I=1m*((0.5+0.5*tanh(50*(v(d16_15,vss)-0.5*v(vdd,vss))))-v(wm15,vss))*(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 15: master tracks d16_15 while clk800 low
Cwm15 wm15 vss 1f ; master storage (normalised node)
Bws15 vss ws15 I=1m*((0.5+0.5*tanh(25*(v(wm15,vss)-0.5)))-v(ws15,vss))*(0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss)))) ; word bit 15: slave tracks the master while clk800 high
Cws15 ws15 vss 1f ; slave storage (normalised node)
* output register on clk1600 rising, input selected by the level of clk800
Bom0 vss om0 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws0,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws8,vss)-0.5))))-v(om0,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_0: master tracks clk800 ? bit 0 : bit 8 while clk1600 low
Com0 om0 vss 1f ; master storage (normalised node)
Bos0 vss os0 I=1m*((0.5+0.5*tanh(25*(v(om0,vss)-0.5)))-v(os0,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_0: slave tracks the master while clk1600 high
Cos0 os0 vss 1f ; slave storage (normalised node)
Bob0 ob0 vss V=0.5+0.5*tanh(25*(v(os0,vss)-0.5)) ; buffer of the slave into the RC (no load on os0)
Rd0 ob0 od0 {1k*rfac} ; clock-to-q RC: R
Cd0 od0 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu0 vdd q_0 I={gon}*v(vdd,q_0)*(0.5+0.5*tanh(25*(v(od0,vss)-0.5))) ; q_0 pull-up
Bqd0 q_0 vss I={gon}*v(q_0,vss)*(1-(0.5+0.5*tanh(25*(v(od0,vss)-0.5)))) ; q_0 pull-down
Bom1 vss om1 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws1,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws9,vss)-0.5))))-v(om1,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_1: master tracks clk800 ? bit 1 : bit 9 while clk1600 low
Com1 om1 vss 1f ; master storage (normalised node)
Bos1 vss os1 I=1m*((0.5+0.5*tanh(25*(v(om1,vss)-0.5)))-v(os1,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_1: slave tracks the master while clk1600 high
Cos1 os1 vss 1f ; slave storage (normalised node)
Bob1 ob1 vss V=0.5+0.5*tanh(25*(v(os1,vss)-0.5)) ; buffer of the slave into the RC (no load on os1)
Rd1 ob1 od1 {1k*rfac} ; clock-to-q RC: R
Cd1 od1 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu1 vdd q_1 I={gon}*v(vdd,q_1)*(0.5+0.5*tanh(25*(v(od1,vss)-0.5))) ; q_1 pull-up
Bqd1 q_1 vss I={gon}*v(q_1,vss)*(1-(0.5+0.5*tanh(25*(v(od1,vss)-0.5)))) ; q_1 pull-down
Bom2 vss om2 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws2,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws10,vss)-0.5))))-v(om2,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_2: master tracks clk800 ? bit 2 : bit 10 while clk1600 low
Com2 om2 vss 1f ; master storage (normalised node)
Bos2 vss os2 I=1m*((0.5+0.5*tanh(25*(v(om2,vss)-0.5)))-v(os2,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_2: slave tracks the master while clk1600 high
Cos2 os2 vss 1f ; slave storage (normalised node)
Bob2 ob2 vss V=0.5+0.5*tanh(25*(v(os2,vss)-0.5)) ; buffer of the slave into the RC (no load on os2)
Rd2 ob2 od2 {1k*rfac} ; clock-to-q RC: R
Cd2 od2 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu2 vdd q_2 I={gon}*v(vdd,q_2)*(0.5+0.5*tanh(25*(v(od2,vss)-0.5))) ; q_2 pull-up
Bqd2 q_2 vss I={gon}*v(q_2,vss)*(1-(0.5+0.5*tanh(25*(v(od2,vss)-0.5)))) ; q_2 pull-down
Bom3 vss om3 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws3,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws11,vss)-0.5))))-v(om3,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_3: master tracks clk800 ? bit 3 : bit 11 while clk1600 low
Com3 om3 vss 1f ; master storage (normalised node)
Bos3 vss os3 I=1m*((0.5+0.5*tanh(25*(v(om3,vss)-0.5)))-v(os3,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_3: slave tracks the master while clk1600 high
Cos3 os3 vss 1f ; slave storage (normalised node)
Bob3 ob3 vss V=0.5+0.5*tanh(25*(v(os3,vss)-0.5)) ; buffer of the slave into the RC (no load on os3)
Rd3 ob3 od3 {1k*rfac} ; clock-to-q RC: R
Cd3 od3 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu3 vdd q_3 I={gon}*v(vdd,q_3)*(0.5+0.5*tanh(25*(v(od3,vss)-0.5))) ; q_3 pull-up
Bqd3 q_3 vss I={gon}*v(q_3,vss)*(1-(0.5+0.5*tanh(25*(v(od3,vss)-0.5)))) ; q_3 pull-down
Bom4 vss om4 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws4,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws12,vss)-0.5))))-v(om4,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_4: master tracks clk800 ? bit 4 : bit 12 while clk1600 low
Com4 om4 vss 1f ; master storage (normalised node)
Bos4 vss os4 I=1m*((0.5+0.5*tanh(25*(v(om4,vss)-0.5)))-v(os4,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_4: slave tracks the master while clk1600 high
Cos4 os4 vss 1f ; slave storage (normalised node)
Bob4 ob4 vss V=0.5+0.5*tanh(25*(v(os4,vss)-0.5)) ; buffer of the slave into the RC (no load on os4)
Rd4 ob4 od4 {1k*rfac} ; clock-to-q RC: R
Cd4 od4 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu4 vdd q_4 I={gon}*v(vdd,q_4)*(0.5+0.5*tanh(25*(v(od4,vss)-0.5))) ; q_4 pull-up
Bqd4 q_4 vss I={gon}*v(q_4,vss)*(1-(0.5+0.5*tanh(25*(v(od4,vss)-0.5)))) ; q_4 pull-down
Bom5 vss om5 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws5,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws13,vss)-0.5))))-v(om5,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_5: master tracks clk800 ? bit 5 : bit 13 while clk1600 low
Com5 om5 vss 1f ; master storage (normalised node)
Bos5 vss os5 I=1m*((0.5+0.5*tanh(25*(v(om5,vss)-0.5)))-v(os5,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_5: slave tracks the master while clk1600 high
Cos5 os5 vss 1f ; slave storage (normalised node)
Bob5 ob5 vss V=0.5+0.5*tanh(25*(v(os5,vss)-0.5)) ; buffer of the slave into the RC (no load on os5)
Rd5 ob5 od5 {1k*rfac} ; clock-to-q RC: R
Cd5 od5 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu5 vdd q_5 I={gon}*v(vdd,q_5)*(0.5+0.5*tanh(25*(v(od5,vss)-0.5))) ; q_5 pull-up
Bqd5 q_5 vss I={gon}*v(q_5,vss)*(1-(0.5+0.5*tanh(25*(v(od5,vss)-0.5)))) ; q_5 pull-down
Bom6 vss om6 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws6,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws14,vss)-0.5))))-v(om6,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_6: master tracks clk800 ? bit 6 : bit 14 while clk1600 low
Com6 om6 vss 1f ; master storage (normalised node)
Bos6 vss os6 I=1m*((0.5+0.5*tanh(25*(v(om6,vss)-0.5)))-v(os6,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_6: slave tracks the master while clk1600 high
Cos6 os6 vss 1f ; slave storage (normalised node)
Bob6 ob6 vss V=0.5+0.5*tanh(25*(v(os6,vss)-0.5)) ; buffer of the slave into the RC (no load on os6)
Rd6 ob6 od6 {1k*rfac} ; clock-to-q RC: R
Cd6 od6 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu6 vdd q_6 I={gon}*v(vdd,q_6)*(0.5+0.5*tanh(25*(v(od6,vss)-0.5))) ; q_6 pull-up
Bqd6 q_6 vss I={gon}*v(q_6,vss)*(1-(0.5+0.5*tanh(25*(v(od6,vss)-0.5)))) ; q_6 pull-down
Bom7 vss om7 I=1m*(((0.5+0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws7,vss)-0.5)))+(0.5-0.5*tanh(50*(v(clk800,vss)-0.5*v(vdd,vss))))*(0.5+0.5*tanh(25*(v(ws15,vss)-0.5))))-v(om7,vss))*(0.5-0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_7: master tracks clk800 ? bit 7 : bit 15 while clk1600 low
Com7 om7 vss 1f ; master storage (normalised node)
Bos7 vss os7 I=1m*((0.5+0.5*tanh(25*(v(om7,vss)-0.5)))-v(os7,vss))*(0.5+0.5*tanh(50*(v(clk1600,vss)-0.5*v(vdd,vss)))) ; q_7: slave tracks the master while clk1600 high
Cos7 os7 vss 1f ; slave storage (normalised node)
Bob7 ob7 vss V=0.5+0.5*tanh(25*(v(os7,vss)-0.5)) ; buffer of the slave into the RC (no load on os7)
Rd7 ob7 od7 {1k*rfac} ; clock-to-q RC: R
Cd7 od7 vss {tcq/0.69/1k*cfac} ; tau = tcq/0.69
Bqu7 vdd q_7 I={gon}*v(vdd,q_7)*(0.5+0.5*tanh(25*(v(od7,vss)-0.5))) ; q_7 pull-up
Bqd7 q_7 vss I={gon}*v(q_7,vss)*(1-(0.5+0.5*tanh(25*(v(od7,vss)-0.5)))) ; q_7 pull-down
Cin_clk800 clk800 vss {16*cin*cfac} ; clock gate loads: 16 flip-flops
Cin_clk1600 clk1600 vss {8*cin*cfac} ; 8 flip-flops
Cw_d16_0 d16_0 vss {0.15f*cfac*wlf}
Cw_d16_1 d16_1 vss {0.15f*cfac*wlf}
Cw_d16_2 d16_2 vss {0.15f*cfac*wlf}
Cw_d16_3 d16_3 vss {0.15f*cfac*wlf}
Cw_d16_4 d16_4 vss {0.15f*cfac*wlf}
Cw_d16_5 d16_5 vss {0.15f*cfac*wlf}
Cw_d16_6 d16_6 vss {0.15f*cfac*wlf}
Cw_d16_7 d16_7 vss {0.15f*cfac*wlf}
Cw_d16_8 d16_8 vss {0.15f*cfac*wlf}
Cw_d16_9 d16_9 vss {0.15f*cfac*wlf}
Cw_d16_10 d16_10 vss {0.15f*cfac*wlf}
Cw_d16_11 d16_11 vss {0.15f*cfac*wlf}
Cw_d16_12 d16_12 vss {0.15f*cfac*wlf}
Cw_d16_13 d16_13 vss {0.15f*cfac*wlf}
Cw_d16_14 d16_14 vss {0.15f*cfac*wlf}
Cw_d16_15 d16_15 vss {0.15f*cfac*wlf}
Cw_clk800 clk800 vss {0.15f*cfac*wlf}
Cw_clk1600 clk1600 vss {0.15f*cfac*wlf}
Cw_q_0 q_0 vss {0.15f*cfac*wlf}
Cw_q_1 q_1 vss {0.15f*cfac*wlf}
Cw_q_2 q_2 vss {0.15f*cfac*wlf}
Cw_q_3 q_3 vss {0.15f*cfac*wlf}
Cw_q_4 q_4 vss {0.15f*cfac*wlf}
Cw_q_5 q_5 vss {0.15f*cfac*wlf}
Cw_q_6 q_6 vss {0.15f*cfac*wlf}
Cw_q_7 q_7 vss {0.15f*cfac*wlf}
Cw_wm0 wm0 vss {0.15f*cfac*wlf}
Cw_wm1 wm1 vss {0.15f*cfac*wlf}
Cw_wm2 wm2 vss {0.15f*cfac*wlf}
Cw_wm3 wm3 vss {0.15f*cfac*wlf}
Cw_wm4 wm4 vss {0.15f*cfac*wlf}
Cw_wm5 wm5 vss {0.15f*cfac*wlf}
Cw_wm6 wm6 vss {0.15f*cfac*wlf}
Cw_wm7 wm7 vss {0.15f*cfac*wlf}
Cw_wm8 wm8 vss {0.15f*cfac*wlf}
Cw_wm9 wm9 vss {0.15f*cfac*wlf}
Cw_wm10 wm10 vss {0.15f*cfac*wlf}
Cw_wm11 wm11 vss {0.15f*cfac*wlf}
Cw_wm12 wm12 vss {0.15f*cfac*wlf}
Cw_wm13 wm13 vss {0.15f*cfac*wlf}
Cw_wm14 wm14 vss {0.15f*cfac*wlf}
Cw_wm15 wm15 vss {0.15f*cfac*wlf}
Cw_ws0 ws0 vss {0.15f*cfac*wlf}
Cw_ws1 ws1 vss {0.15f*cfac*wlf}
Cw_ws2 ws2 vss {0.15f*cfac*wlf}
Cw_ws3 ws3 vss {0.15f*cfac*wlf}
Cw_ws4 ws4 vss {0.15f*cfac*wlf}
Cw_ws5 ws5 vss {0.15f*cfac*wlf}
Cw_ws6 ws6 vss {0.15f*cfac*wlf}
Cw_ws7 ws7 vss {0.15f*cfac*wlf}
Cw_ws8 ws8 vss {0.15f*cfac*wlf}
Cw_ws9 ws9 vss {0.15f*cfac*wlf}
Cw_ws10 ws10 vss {0.15f*cfac*wlf}
Cw_ws11 ws11 vss {0.15f*cfac*wlf}
Cw_ws12 ws12 vss {0.15f*cfac*wlf}
Cw_ws13 ws13 vss {0.15f*cfac*wlf}
Cw_ws14 ws14 vss {0.15f*cfac*wlf}
Cw_ws15 ws15 vss {0.15f*cfac*wlf}
Cw_om0 om0 vss {0.15f*cfac*wlf}
Cw_om1 om1 vss {0.15f*cfac*wlf}
Cw_om2 om2 vss {0.15f*cfac*wlf}
Cw_om3 om3 vss {0.15f*cfac*wlf}
Cw_om4 om4 vss {0.15f*cfac*wlf}
Cw_om5 om5 vss {0.15f*cfac*wlf}
Cw_om6 om6 vss {0.15f*cfac*wlf}
Cw_om7 om7 vss {0.15f*cfac*wlf}
Cw_os0 os0 vss {0.15f*cfac*wlf}
Cw_os1 os1 vss {0.15f*cfac*wlf}
Cw_os2 os2 vss {0.15f*cfac*wlf}
Cw_os3 os3 vss {0.15f*cfac*wlf}
Cw_os4 os4 vss {0.15f*cfac*wlf}
Cw_os5 os5 vss {0.15f*cfac*wlf}
Cw_os6 os6 vss {0.15f*cfac*wlf}
Cw_os7 os7 vss {0.15f*cfac*wlf}
Cw_ob0 ob0 vss {0.15f*cfac*wlf}
Cw_od0 od0 vss {0.15f*cfac*wlf}
Cw_ob1 ob1 vss {0.15f*cfac*wlf}
Cw_od1 od1 vss {0.15f*cfac*wlf}
Cw_ob2 ob2 vss {0.15f*cfac*wlf}
Cw_od2 od2 vss {0.15f*cfac*wlf}
Cw_ob3 ob3 vss {0.15f*cfac*wlf}
Cw_od3 od3 vss {0.15f*cfac*wlf}
Cw_ob4 ob4 vss {0.15f*cfac*wlf}
Cw_od4 od4 vss {0.15f*cfac*wlf}
Cw_ob5 ob5 vss {0.15f*cfac*wlf}
Cw_od5 od5 vss {0.15f*cfac*wlf}
Cw_ob6 ob6 vss {0.15f*cfac*wlf}
Cw_od6 od6 vss {0.15f*cfac*wlf}
Cw_ob7 ob7 vss {0.15f*cfac*wlf}
Cw_od7 od7 vss {0.15f*cfac*wlf}
.ends ser2
