*-----------------------------------------------------------------------------------------------
* zq_ckgate.sp    Comparator clock, gated by cal_en
*-----------------------------------------------------------------------------------------------
.subckt zq_ckgate ck en y vdd vss
.param cw={0.15f*cfac*wlf}

* yb = not(ck and en)
Npa yb ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; into the 4/3-fin output inverter (0.3 fF): fo 1.5
Npb yb en vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; holds yb high, so y low, while en is low
Nna yb ck sn vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; stack of two, clock input next to the output
Nnb sn en vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nna

* y drives the sampler's clock (tail 16 fins, reset 4 x 2 fins: about 1.1 fF with its wire)
Nyp y yb vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; fo 3 into the sampler clock: edges near the 15 ps of the sampler bench
Nyn y yb vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; nmos 1.26 times stronger a fin than pmos (gm/ID tables at vdd)

* wire loads
Cw_ck ck vss {cw}
Cw_en en vss {cw}
Cw_yb yb vss {cw}
Cw_sn sn vss {cw}
Cw_y  y  vss {cw}
.ends zq_ckgate
