* dff: master-slave D flip-flop, rising edge. The master (transmission gate in, clocked inverter
* feedback) is transparent while ck is low; the slave takes the master's state on ck rising and holds
* it while ck is high and through the next low phase. Static: every storage node is driven or held.
* Ports: d (in, rail CMOS), ck (in, rail clock, up to 6.4 GHz), q qb (out, rail CMOS, q = d at the
* last rising edge of ck), vdd vss (supply vdd_rx).
* Sized from delay_inv_ss.csv for 6.4 GHz at ss: clk-q, setup and hold by the flop runs of
* benches/blocks/demux.py (python3 benches/blocks/demux.py --corner ss --flops-only).
.subckt dff d ck q qb vdd vss
* local clock phases: ckb = not ck, ckd = ck (rebuffered)
Nckbp ckb ck vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; 4 fins: closes the master early for the sampler-to-demux hold (DR9): dff hold at ff 6.1 ps with 2 fins, 4.5 ps with 4 (python3 benches/blocks/demux.py --corner ff)
Nckbn ckb ck vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; as Nckbp
Nckdp ckd ckb vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; drives 3 fins of gate (master TG pmos, keeper): delay_inv_ss.csv nfin=2 fo=2: 6.3 ps
Nckdn ckd ckb vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nckdp
* master: d -> m1 while ck low; m2 = not m1
Ntmn d ckb m1 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; input TG: 2 fins, setup 5.2 ps at ss (flop runs), light load on the sampler's q
Ntmp d ckd m1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; input TG pmos
Nm2p m2 m1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; master forward inverter, drives the slave TG and the feedback: delay_inv_ss.csv nfin=2 fo=2: 6.3 ps
Nm2n m2 m1 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nm2p
* master feedback: clocked inverter m2 -> m1, on while ck high
Nfmp1 fm1 m2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper: 1 fin, only holds m1 against leakage and the TG's off state
Nfmp2 m1 ckb fm1 vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate of the keeper
Nfmn2 m1 ckd fm2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate of the keeper
Nfmn1 fm2 m2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper
* slave: m2 -> s1 while ck high; s2 = not s1
Ntsn m2 ck s1 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; slave TG nmos on ck itself: the slave opens at the edge, not two inverters later
Ntsp m2 ckb s1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; slave TG pmos, opens one inverter after ck rises
Ns2p s2 s1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; slave forward inverter: feedback and qb only, fo=2 at 1 fin
Ns2n s2 s1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; as Ns2p
* slave feedback: clocked inverter s2 -> s1, on while ck low
Nfsp1 fs1 s2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper
Nfsp2 s1 ck fs1 vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; clock gate on ck itself: the keeper lets go at the edge
Nfsn2 s1 ckb fs2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate
Nfsn1 fs2 s2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper
* outputs
Nqp q s1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; q = not s1: two flop inputs and 5 um of route (1.5 fF in the flop runs): clk-q 27.6 ps at ss, 13.9 ps at ff
Nqn q s1 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; as Nqp
Nqbp qb s2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; qb = not s2: light load (spare output)
Nqbn qb s2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; as Nqbp
* wire loads, one a net
Cw_d d vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_q q vss {0.15f*cfac*wlf}
Cw_qb qb vss {0.15f*cfac*wlf}
Cw_ckb ckb vss {0.15f*cfac*wlf}
Cw_ckd ckd vss {0.15f*cfac*wlf}
Cw_m1 m1 vss {0.15f*cfac*wlf}
Cw_m2 m2 vss {0.15f*cfac*wlf}
Cw_fm1 fm1 vss {0.15f*cfac*wlf}
Cw_fm2 fm2 vss {0.15f*cfac*wlf}
Cw_s1 s1 vss {0.15f*cfac*wlf}
Cw_s2 s2 vss {0.15f*cfac*wlf}
Cw_fs1 fs1 vss {0.15f*cfac*wlf}
Cw_fs2 fs2 vss {0.15f*cfac*wlf}
.ends
