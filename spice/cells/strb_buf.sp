* strb_buf: the slice's own strobe buffer (on vdd_rx). It takes the strobe from the spine branch and
* gives ck_e (in phase with a: samples the even bits on its rising edge) and ck_o (its complement:
* the odd bits). Split: an inverter makes p = not a, an always-on transmission gate makes q = a
* with about the inverter's delay. There is no keeper between p and q: a cross-coupled pair made a
* latch (hysteresis at ss_cold 132 mV with two fins, 47 mV with one, on a 20 ns ramp). Then three
* inverters on each side (fan-out about 2, 3.6 and 4) drive the loads.
* ck_e and ck_o rise through the same kind of stages, so the odd sampling edge (ck_o rising) keeps
* half a period from the even one (ck_e rising) whatever the corner's p:n strength.
* Ports: a (in, rail strobe from the spine through the slice's 20 um branch), ck_e (out, rail, in
*   phase with a), ck_o (out, rail, complement of a), vdd vss (supply vdd_rx).
* Load, each output: one sampler's clock and one demux8's eight shift flip-flops, and on ck_e
*   div8, about 8.5 fF at tt, plus its wire. The strobe benches instance those cells as the load
*   (ambl/strobe.py, load_lines). The input capacitance is measured by `python3
*   benches/blocks/dly.py` at its corner (cin_ff).
* Sized from sizing/delay_inv_<p>.csv and the named sweep `python3 benches/blocks/dly.py
*   --buf-sweep` (crossing skew of ck_e against ck_o at tt, ss and ff; doc/notes/strobe.md).
.subckt strb_buf a ck_e ck_o vdd vss
* split into two phases
Nip p a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}         ; first inverter, p:n 3:2 as the delay line, into e1 (5 fins): fo about 1, delay_inv_tt.csv nfin=3 fo=1: 3.42 ps
Nin p a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pull-down
Ntn a vdd q vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}             ; pass nmos, gate at vdd, one fin: with two, q fell ahead of p and ck_o rose 2.9 ps early against ck_e at ss (1.3 at tt) on the real load, div8 on ck_e adding to it; one fin slowed the q path by about 1 ps at tt in the first buf sweep
Ntp a vss q vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}             ; pass pmos, gate at vss: passes the upper half of the swing; one fin as Ntn
* ck_e side: three inverters from p
Ne1p e1 p vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}           ; 5 fins into e2's 10: fo 2
Ne1n e1 p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; pull-down
Ne2p e2 e1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}          ; 10 fins into the output stage's 36 (about 2.2 fF): fo 3.6
Ne2n e2 e1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; pull-down, 3:2
Ne3p ck_e e2 vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}   ; output stage, 36 fins, for its real load (one sampler, one demux8 and div8: 8.2 to 8.6 fF at tt) and wire: fo about 4; p:n 20:16 as the 40:32 stage it replaces, which was sized for 30 fF
Ne3n ck_e e2 vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}   ; pull-down
* ck_o side: three inverters from q, equal to the ck_e side
No1p o1 q vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; as Ne1p
No1n o1 q vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; as Ne1n
No2p o2 o1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}          ; as Ne2p
No2n o2 o1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; as Ne2n
No3p ck_o o2 vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}   ; as Ne3p
No3n ck_o o2 vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}   ; as Ne3n
* wire loads, one a net
Cw_a a vss {0.15f*cfac*wlf}
Cw_ck_e ck_e vss {0.15f*cfac*wlf}
Cw_ck_o ck_o vss {0.15f*cfac*wlf}
Cw_p p vss {0.15f*cfac*wlf}
Cw_q q vss {0.15f*cfac*wlf}
Cw_e1 e1 vss {0.15f*cfac*wlf}
Cw_e2 e2 vss {0.15f*cfac*wlf}
Cw_o1 o1 vss {0.15f*cfac*wlf}
Cw_o2 o2 vss {0.15f*cfac*wlf}
.ends strb_buf
