*-----------------------------------------------------------------------------------------------
* drv_seg.sp    Source-series-terminated driver segment with edge boost
*-----------------------------------------------------------------------------------------------
* Edge pre-emphasis as in "Dual use driver for high speed links transmitters in the future high
* energy physics experiments", section 3.3.1 Edge pre-emphasis.
.subckt drv_seg gp_out gp_mid gn_mid gn_out pad vdd vss mult=1
.param cw={0.15f*cfac*wlf}

* pull-up half
Rup   vdd xp  {1400*rfac} m={mult}                                                                                ; 65 % of the 2.1 kohm half, so 53 segments at ss and 34 at ff
Npout xp  gp_out vdd vdd pmos_lvt nfin=21 asej={21*afin} adej={21*afin} psej={21*pfin} pdej={21*pfin} m={mult}    ; equal to Pmid, so its predrv gate matches the middle one
Npmid pad gp_mid xp  vdd pmos_lvt nfin=21 asej={21*afin} adej={21*afin} psej={21*pfin} pdej={21*pfin} m={mult}    ; pad budget, 2139 ohm half at tt with Rup

* pull-down half
Nnmid pad gn_mid xn  vss nmos_lvt nfin=14 asej={14*afin} adej={14*afin} psej={14*pfin} pdej={14*pfin} m={mult}    ; 2129 ohm at tt, within 1 % of the pull-up at every corner
Nnout xn  gn_out vss vss nmos_lvt nfin=14 asej={14*afin} adej={14*afin} psej={14*pfin} pdej={14*pfin} m={mult}    ; equal to Nmid, as Npout
Rdn   xn  vss {1400*rfac} m={mult}                                                                                ; as Rup

* wire loads
Cw_gp_out gp_out vss {cw} m={mult}
Cw_gp_mid gp_mid vss {cw} m={mult}
Cw_gn_mid gn_mid vss {cw} m={mult}
Cw_gn_out gn_out vss {cw} m={mult}
Cw_pad    pad    vss {cw} m={mult}
Cw_xp     xp     vss {cw} m={mult}
Cw_xn     xn     vss {cw} m={mult}
.ends drv_seg
