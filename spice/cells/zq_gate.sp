*-----------------------------------------------------------------------------------------------
* zq_gate.sp    Pull-up enable of one replica segment
*-----------------------------------------------------------------------------------------------
.subckt zq_gate pu_en cal_en gp vdd vss mult=1
.param cw={0.15f*cfac*wlf}

* gp = not(pu_en and cal_en), low turns on both legs' Pmid
Npa gp pu_en vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin} m={mult}   ; static level: 2 fins move the two 21-fin Pmid gates (1.8 fF) in about 10 ps
Npb gp cal_en vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin} m={mult}  ; as Npa
Nna gp pu_en sn vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin} m={mult}    ; stack of two, pulls gp to vss so Pmid sees the driver's full vgs
Nnb sn cal_en vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin} m={mult}  ; as Nna

* wire loads
Cw_pu_en  pu_en  vss {cw} m={mult}
Cw_cal_en cal_en vss {cw} m={mult}
Cw_gp     gp     vss {cw} m={mult}
Cw_sn     sn     vss {cw} m={mult}
.ends zq_gate
