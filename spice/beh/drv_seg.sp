* drv_seg (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/drv_seg.sp). Models one source-series-terminated segment as switched
* resistances: vdd-[Pout // Rup]-Pmid-pad-Nmid-[Nout // Rdn]-vss with Rup = Rdn = 1.5 kohm and
* each transistor a switch (S element) of 500 ohm when its gate is on (PMOS: gate below vdd/2;
* NMOS: gate above vdd/2; 10 mV of hysteresis) and 1 Gohm when off, so a steady half is about
* 2 kohm (about 40 segments make 50 ohm) and a boosted half about 0.9 kohm. On and off
* resistances take rfac.
* Loads: 0.7 fF on each gate (16 fins at 0.043 fF a fin) and 1.5 fF of drain at the pad.
* Ports: gp_out, gp_mid (in, rail CMOS, low = that PMOS on); gn_mid, gn_out (in, rail CMOS, high =
* that NMOS on); pad (inout, the driver's output node); vdd, vss (supply, vdd_tx).
.subckt drv_seg gp_out gp_mid gn_mid gn_out pad vdd vss mult=1
* Switches take no m=, so their models divide ron and roff by mult instead.
.param cg=0.7f cpad=1.5f
.model swp sw vt={vdd/2} vh=0.01 ron={500*rfac/mult} roff={1e9/mult}    ; PMOS as a switch: on while vdd - v(gate) > vdd/2 (the corner's vdd param)
.model swn sw vt={vdd/2} vh=0.01 ron={500*rfac/mult} roff={1e9/mult}    ; NMOS as a switch: on while v(gate) > vdd/2
Rup   vdd xp {1500*rfac} m={mult}                              ; steady pull-up resistor, 75 % of the 2 kohm half
Spout vdd xp  vdd gp_out swp                                ; Pout: 500 ohm while gp_out is below vdd/2 (boost)
Spmid xp  pad vdd gp_mid swp                                ; Pmid: 500 ohm while gp_mid is below vdd/2 (data high)
Snmid pad xn  gn_mid vss swn                                ; Nmid: 500 ohm while gn_mid is above vdd/2 (data low)
Snout xn  vss gn_out vss swn                                ; Nout: 500 ohm while gn_out is above vdd/2 (boost)
Rdn   xn vss {1500*rfac} m={mult}                              ; steady pull-down resistor
Cg_gp_out gp_out vss {cg*cfac} m={mult}                        ; gate loads, 16 fins at 0.043 fF a fin
Cg_gp_mid gp_mid vss {cg*cfac} m={mult}
Cg_gn_mid gn_mid vss {cg*cfac} m={mult}
Cg_gn_out gn_out vss {cg*cfac} m={mult}
Cd_pad    pad    vss {cpad*cfac} m={mult}                      ; drain load of Pmid and Nmid at the pad
Cw_gp_out gp_out vss {0.15f*cfac*wlf} m={mult}
Cw_gp_mid gp_mid vss {0.15f*cfac*wlf} m={mult}
Cw_gn_mid gn_mid vss {0.15f*cfac*wlf} m={mult}
Cw_gn_out gn_out vss {0.15f*cfac*wlf} m={mult}
Cw_pad    pad    vss {0.15f*cfac*wlf} m={mult}
Cw_xp     xp     vss {0.15f*cfac*wlf} m={mult}
Cw_xn     xn     vss {0.15f*cfac*wlf} m={mult}
.ends drv_seg
