* drv_seg: one of the 64 source-series-terminated output segments of the driver, with edge
* pre-emphasis ("Dual use driver for high speed links transmitters in the future high energy
* physics experiments", section 3.3.1 Edge pre-emphasis). vdd-[Pout // Rup]-Pmid-pad-Nmid-[Nout // Rdn]-vss.
* The middle pair carries the data; in steady state each half is its resistor in series with its
* middle transistor, about 2.1 kohm at pad = vdd/2 (43 segments make 50 ohm at tt). The outer
* pair shorts the resistor only inside the boost window after an edge (predrv), so steady
* impedance does not depend on the boost setting.
* Ports: gp_out, gp_mid (in, rail CMOS, low = that PMOS on); gn_mid, gn_out (in, rail CMOS, high =
*   that NMOS on); pad (inout, the driver's output bump node); vdd, vss (supply, vdd_tx).
* Sized by the segment sweep (python3 benches/blocks/drv.py segsweep: one segment, gates at the
* rails, pad at vdd/2, all five corners). The middle device sits above its resistor, so its |vgs| is
* vdd minus the resistor's drop (about 0.25 V): the triode resistance a fin at full |vgs| (drv.py
* triode; tt: nmos 5.85 kohm, pmos 7.90 kohm) understates it by about two.
* Segment sweep, R 1400, Pmid 21, Nmid 14, pull-up/pull-down segment ohm (segments for 50 ohm):
*   tt 2139/2129 (42.8/42.6)  ss 2670/2648 (53.4/53.0)  ss_cold 2608/2596 (52.2/51.9)
*   ff 1716/1721 (34.3/34.4)  ff_hot 1761/1775 (35.2/35.5)
* so every corner needs 34 to 54 of 64: one code at most 3.1 % (n >= 33) and 10 codes left at the top.
* The fins are set by the pad capacitance budget (DR6: 170 fF at ss in both states with every wire
* load doubled). One segment's pad capacitance at ss, wlf = 1, middle PMOS on / middle NMOS on / off
* (python3 benches/blocks/drv.py --corner ss segcap): 2.28 / 1.86 / 0.98 fF; with R 1550, Pmid 28,
* Nmid 19 (--seg 1550,28,19) it was 3.17 / 2.57 / 1.26 fF and the driver read 203 fF high at wlf = 2.
.subckt drv_seg gp_out gp_mid gn_mid gn_out pad vdd vss mult=1
.param cw={0.15f*cfac*wlf}
Rup   vdd xp {1400*rfac} m={mult} ; segment sweep: 65 % of the 2.1 kohm half, so ss 53 and ff 34 segments (inside 4..60, ff step 3.1 %: DR7); was 1550 with 28/19 fins, lowered with the fins for the pad budget
Npout xp gp_out vdd vdd pmos_lvt nfin=21 asej={21*afin} adej={21*afin} psej={21*pfin} pdej={21*pfin} m={mult}    ; equal to Pmid: its predrv gate sees the same load as the mid gate (matched boost timing)
Npmid pad gp_mid xp vdd pmos_lvt nfin=21 asej={21*afin} adej={21*afin} psej={21*pfin} pdej={21*pfin} m={mult}    ; pad budget: with 28 fins the driver read 203 fF at ss, wlf 2 (drv.py cpad); 21 fins with Rup 1400 give the 2139 ohm half at tt (segment sweep)
Nnmid pad gn_mid xn vss nmos_lvt nfin=14 asej={14*afin} adej={14*afin} psej={14*pfin} pdej={14*pfin} m={mult}    ; segment sweep: 14 fins give 2129 ohm at tt with Rdn 1400, within 1 % of the pull-up at every corner (was 19 with 1550: pad budget)
Nnout xn gn_out vss vss nmos_lvt nfin=14 asej={14*afin} adej={14*afin} psej={14*pfin} pdej={14*pfin} m={mult}    ; equal to Nmid: same predrv load as the mid gate (matched boost timing)
Rdn   xn vss {1400*rfac} m={mult} ; as Rup
Cw_gp_out gp_out vss {cw} m={mult}
Cw_gp_mid gp_mid vss {cw} m={mult}
Cw_gn_mid gn_mid vss {cw} m={mult}
Cw_gn_out gn_out vss {cw} m={mult}
Cw_pad    pad    vss {cw} m={mult}
Cw_xp     xp     vss {cw} m={mult}
Cw_xn     xn     vss {cw} m={mult}
.ends drv_seg
