*-----------------------------------------------------------------------------------------------
* dff.sp    Clocked-CMOS flip-flop, rising edge, static slave
*-----------------------------------------------------------------------------------------------
* Ports: d (in, rail CMOS), ck (in, rail clock, 6.4 GHz in the shift register, 800 MHz in the load
* stage), q qb (out, rail CMOS, q = d at the last rising edge of ck), vdd vss (supply vdd_rx).
* The master is dynamic: it holds m on gate capacitance while ck is high, for 625 ps in the load
* flops on rck, so its droop at ff_hot is checked by the receive-chain bench (load_q_droop_mv).
* Sized from delay_inv_ss.csv and the flop runs of benches/blocks/demux.py at ss and ff.
.subckt dff d ck q qb vdd vss

* clock inverter
Nckbp ckb ck vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; drives 8 fins of gate; 4 fins close the master soon after the edge, hold below 0 ps at ss and ff
Nckbn ckb ck vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; as Nckbp

* master, open while ck low: m = not d
Nmp1 mp d vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; 3 fins: setup 31.5 ps at ss with 2, 26.3 ps with 3 (flop runs)
Nmp2 m ck mp vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; clock device next to m, so d moving under a closed master couples through an off device only
Nmn2 m ckb mn vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; as Nmp2
Nmn1 mn d vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; as Nmp1

* slave, open while ck high: q = not m
Nsp1 sp m vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; q rises through two pmos in series and waits for ckb: 4 fins, clk-q rise 31.3 ps at ss with 3
Nsp2 q ckb sp vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; as Nsp1
Nsn2 q ck sn vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; nmos on ck itself: q falls without waiting for ckb
Nsn1 sn m vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; as Nsn2

* slave keeper, on while ck low: q = not qb
Nkp1 kp qb vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; keeper only: clocked off while the slave writes, so no fight
Nkp2 q ck kp vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; as Nkp1
Nkn2 q ckb kn vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nkp1
Nkn1 kn qb vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; as Nkp1

* qb
Nqbp qb q vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; keeper gate and the spare output
Nqbn qb q vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nqbp

* wire loads, one a net
Cw_d   d   vss {0.15f*cfac*wlf}
Cw_ck  ck  vss {0.15f*cfac*wlf}
Cw_q   q   vss {0.15f*cfac*wlf}
Cw_qb  qb  vss {0.15f*cfac*wlf}
Cw_ckb ckb vss {0.15f*cfac*wlf}
Cw_m   m   vss {0.15f*cfac*wlf}
Cw_mp  mp  vss {0.15f*cfac*wlf}
Cw_mn  mn  vss {0.15f*cfac*wlf}
Cw_sp  sp  vss {0.15f*cfac*wlf}
Cw_sn  sn  vss {0.15f*cfac*wlf}
Cw_kp  kp  vss {0.15f*cfac*wlf}
Cw_kn  kn  vss {0.15f*cfac*wlf}
.ends
