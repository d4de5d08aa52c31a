* drv_seg: one of the 64 source-series-terminated output segments of the driver, with edge
* pre-emphasis ("Dual use driver for high speed links transmitters in the future high energy
* physics experiments", section 3.3.1 Edge pre-emphasis). vdd-[Pout // Rup]-Pmid-pad-Nmid-[Nout // Rdn]-vss.
* The middle pair carries the data; in steady state each half is its resistor in series with its
* middle transistor, about 2.1 kohm at pad = vdd/2 (42 segments make 50 ohm at tt). The outer
* pair shorts the resistor only inside the boost window after an edge (predrv), so steady
* impedance does not depend on the boost setting.
* Ports: gp_out, gp_mid (in, rail CMOS, low = that PMOS on); gn_mid, gn_out (in, rail CMOS, high =
*   that NMOS on); pad (inout, the driver's output bump node); vdd, vss (supply, vdd_tx).
* Sized by the segment sweep (python3 benches/blocks/drv.py segsweep: one segment, gates at the
* rails, pad at vdd/2, all five corners). The middle device sits above its resistor, so its |vgs| is
* vdd minus the resistor's drop (about 0.25 V): the triode resistance a fin at full |vgs| (drv.py
* triode; tt: nmos 5.85 kohm, pmos 7.90 kohm) understates it by about two.
* Segment sweep, R 1550, Pmid 28, Nmid 19, pull-up/pull-down segment ohm (segments for 50 ohm):
*   tt 2133/2105 (42.7/42.1)  ss 2615/2575 (52.3/51.5)  ss_cold 2579/2542 (51.6/50.8)
*   ff 1732/1718 (34.6/34.4)  ff_hot 1763/1758 (35.3/35.2)
* so every corner needs 34 to 53 of 64: one code at most 3.1 % (n >= 33) and 11 codes left at the top.
.subckt drv_seg gp_out gp_mid gn_mid gn_out pad vdd vss mult=1
.param cw={0.15f*cfac*wlf}
Rup   vdd xp {1550*rfac} m={mult} ; segment sweep: 73 % of the 2.1 kohm half, so ss 52 and ff 35 segments (inside 4..60, ff step 3.0 %: DR7)
Npout xp gp_out vdd vdd pmos_lvt nfin=28 asej={28*afin} adej={28*afin} psej={28*pfin} pdej={28*pfin} m={mult}    ; equal to Pmid: its predrv gate sees the same load as the mid gate (matched boost timing)
Npmid pad gp_mid xp vdd pmos_lvt nfin=28 asej={28*afin} adej={28*afin} psej={28*pfin} pdej={28*pfin} m={mult}    ; segment sweep: 28 fins give the 2133 ohm half at tt with Rup (at Rup 1500: 16 fins gave 2444, 32 gave 2017)
Nnmid pad gn_mid xn vss nmos_lvt nfin=19 asej={19*afin} adej={19*afin} psej={19*pfin} pdej={19*pfin} m={mult}    ; segment sweep: 19 fins give 2105 ohm at tt, within 1.5 % of the pull-up at every corner
Nnout xn gn_out vss vss nmos_lvt nfin=19 asej={19*afin} adej={19*afin} psej={19*pfin} pdej={19*pfin} m={mult}    ; equal to Nmid: same predrv load as the mid gate (matched boost timing)
Rdn   xn vss {1550*rfac} m={mult} ; as Rup
Cw_gp_out gp_out vss {cw} m={mult}
Cw_gp_mid gp_mid vss {cw} m={mult}
Cw_gn_mid gn_mid vss {cw} m={mult}
Cw_gn_out gn_out vss {cw} m={mult}
Cw_pad    pad    vss {cw} m={mult}
Cw_xp     xp     vss {cw} m={mult}
Cw_xn     xn     vss {cw} m={mult}
.ends drv_seg
