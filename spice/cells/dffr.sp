* dffr: master-slave D flip-flop, rising edge, with an asynchronous active-low clear. As dff, with
* the master's forward inverter and the slave's feedback made NAND2 gates on rn: while rn is low
* m2 = 1 and s1 = 1 in either clock phase, so q = 0 and qb = 1 whatever ck does.
* Ports: d (in, rail CMOS), ck (in, rail clock, up to 6.4 GHz), rn (in, rail CMOS, low clears q,
* asynchronous; release it away from a rising ck edge), q (out, rail CMOS, 16-fin driver: in div8
* q carries rck to 16 flops), qb (out, rail CMOS, 2-fin driver), vdd vss (supply vdd_rx).
* Sized from delay_inv_ss.csv as dff; clk-q, setup and hold by the flop runs of
* benches/blocks/demux.py (python3 benches/blocks/demux.py --corner ss --flops-only).
.subckt dffr d ck rn q qb vdd vss
* local clock phases: ckb = not ck, ckd = ck (rebuffered)
Nckbp ckb ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; as dff: delay_inv_ss.csv nfin=2 fo=2: 6.3 ps
Nckbn ckb ck vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; as Nckbp
Nckdp ckd ckb vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as dff
Nckdn ckd ckb vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nckdp
* master: d -> m1 while ck low; m2 = not (m1 and rn)
Ntmn d ckb m1 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; input TG, as dff
Ntmp d ckd m1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; input TG pmos
Nm2p1 m2 m1 vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}     ; master NAND2, m1 input: 4 fins drive the wide slave TG (div8 runs, rck delay)
Nm2p2 m2 rn vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; master NAND2, rn input: forces m2 = 1 while rn low (static, 2 fins)
Nm2n1 m2 m1 mn vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin}      ; NAND2 stack: 5 fins so the two in series pull down about as the 4-fin pull-up
Nm2n2 mn rn vss vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin}     ; NAND2 stack, rn input
* master feedback: clocked inverter m2 -> m1, on while ck high
Nfmp1 fm1 m2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper: 1 fin
Nfmp2 m1 ckb fm1 vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate
Nfmn2 m1 ckd fm2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate
Nfmn1 fm2 m2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper
* slave: m2 -> s1 while ck high; s2 = not s1
Ntsn m2 ck s1 vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; slave TG nmos on ck itself, as dff; 4 fins to drive the 16-fin q inverter (part of the 144 to 78 ps above)
Ntsp m2 ckb s1 vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; slave TG pmos, as Ntsn
Ns2p s2 s1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; slave forward inverter, as dff
Ns2n s2 s1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; as Ns2p
* slave feedback: clocked NAND2 (s2, rn) -> s1, on while ck low; rn low pulls s1 up in this phase
Nfsp1 fs1 s2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper pull-up, s2 input
Nfsp3 fs1 rn vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; clear: pulls s1 up through Nfsp2 while rn low; 2 fins so the clear lands within a phase
Nfsp2 s1 ck fs1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; clock gate on ck itself, as dff; 2 fins for the clear path
Nfsn2 s1 ckb fs2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; clock gate
Nfsn1 fs2 s2 fs3 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper pull-down, s2 input
Nfsn3 fs3 rn vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; keeper pull-down, rn input (off while rn low)
* outputs
Nqp q s1 vdd vdd pmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}       ; q = not s1: in div8 q is rck, 16 flop clocks and 8 fF of route (about 17 fF at ss); ck to rck at ss (python3 benches/blocks/demux.py --corner ss): 144 ps with 3 fins, 78 ps with 16
Nqn q s1 vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}       ; as Nqp
Nqbp qb s2 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; qb = not s2: in div8 the toggle feedback to d and 2 um of route
Nqbn qb s2 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nqbp
* wire loads, one a net
Cw_d d vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_rn rn vss {0.15f*cfac*wlf}
Cw_q q vss {0.15f*cfac*wlf}
Cw_qb qb vss {0.15f*cfac*wlf}
Cw_ckb ckb vss {0.15f*cfac*wlf}
Cw_ckd ckd vss {0.15f*cfac*wlf}
Cw_m1 m1 vss {0.15f*cfac*wlf}
Cw_m2 m2 vss {0.15f*cfac*wlf}
Cw_mn mn vss {0.15f*cfac*wlf}
Cw_fm1 fm1 vss {0.15f*cfac*wlf}
Cw_fm2 fm2 vss {0.15f*cfac*wlf}
Cw_s1 s1 vss {0.15f*cfac*wlf}
Cw_s2 s2 vss {0.15f*cfac*wlf}
Cw_fs1 fs1 vss {0.15f*cfac*wlf}
Cw_fs2 fs2 vss {0.15f*cfac*wlf}
Cw_fs3 fs3 vss {0.15f*cfac*wlf}
.ends
