* vref_dac (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/vref_dac.sp). Models the reference DAC: vref = (0.25 + code/128) vdd for the
* 6-bit code (code_0 the least significant bit; code 32 is vdd/2), behind an output resistance of
* 2 kohm into a 100 fF decap (0.2 ns time constant); the string's static current is a 16 kohm
* resistor across the supply (128 taps of 125 ohm), so the DAC's power is drawn from vdd.
* Ports: code_0..code_5 (in, static rail levels); vref (out, to the inn inputs of the samplers);
* vdd, vss (supply, vdd_rx).
.subckt vref_dac code_0 code_1 code_2 code_3 code_4 code_5 vref vdd vss
Bv  vi vss V=v(vdd,vss)*(0.25+((0.5+0.5*tanh(50*(v(code_0,vss)-0.5*v(vdd,vss))))+2*(0.5+0.5*tanh(50*(v(code_1,vss)-0.5*v(vdd,vss))))+4*(0.5+0.5*tanh(50*(v(code_2,vss)-0.5*v(vdd,vss))))+8*(0.5+0.5*tanh(50*(v(code_3,vss)-0.5*v(vdd,vss))))+16*(0.5+0.5*tanh(50*(v(code_4,vss)-0.5*v(vdd,vss))))+32*(0.5+0.5*tanh(50*(v(code_5,vss)-0.5*v(vdd,vss)))))/128) ; (0.25 + code/128) vdd
Ro  vi vref {2k*rfac}                                          ; output resistance of the string tap and gate tree
Cdec vref vss {100f*cfac}                                      ; decap against the samplers' kickback
Rstr vdd vss {16k*rfac}                                        ; the string's static current (128 x 125 ohm)
Cw_code_0 code_0 vss {0.15f*cfac*wlf}
Cw_code_1 code_1 vss {0.15f*cfac*wlf}
Cw_code_2 code_2 vss {0.15f*cfac*wlf}
Cw_code_3 code_3 vss {0.15f*cfac*wlf}
Cw_code_4 code_4 vss {0.15f*cfac*wlf}
Cw_code_5 code_5 vss {0.15f*cfac*wlf}
Cw_vref   vref   vss {0.15f*cfac*wlf}
Cw_vi     vi     vss {0.15f*cfac*wlf}
.ends vref_dac
