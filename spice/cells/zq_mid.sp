*-----------------------------------------------------------------------------------------------
* zq_mid.sp    Switched vdd/2 divider for the offset null
*-----------------------------------------------------------------------------------------------
.subckt zq_mid cal_en vmid vdd vss
.param cw={0.15f*cfac*wlf}

* enable
Nip cal_b cal_en vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}  ; static level: minimum
Nin cal_b cal_en vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}  ; static level: minimum

* divider, open unless cal_en
Nsp top cal_b vdd vdd pmos_lvt nfin=27 asej={27*afin} adej={27*afin} psej={27*pfin} pdej={27*pfin}  ; about 290 ohm, equal to Nsn at tt (7.9 and 5.85 kohm a fin): vmid within 0.5 mV of vdd/2
Rtop top vmid {20k*rfac}                                                                             ; equal to Rbot; 17 uA while calibrating, none in mission mode
Rbot vmid bot {20k*rfac}                                                                             ; equal to Rtop
Nsn bot cal_en vss vss nmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin} ; about 290 ohm, equal to Nsp
Cdec vmid vss {0.1p*cfac}                                                                            ; holds vmid against the comparator's kickback; 1 ns with the 10 kohm source, settled inside one 40 ns step

* wire loads
Cw_cal_en cal_en vss {cw}
Cw_cal_b  cal_b  vss {cw}
Cw_top    top    vss {cw}
Cw_vmid   vmid   vss {cw}
Cw_bot    bot    vss {cw}
.ends zq_mid
