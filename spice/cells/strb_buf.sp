* strb_buf: the slice's own strobe buffer (on vdd_rx). It takes the strobe from the spine branch and
* gives ck_e (in phase with a: samples the even bits on its rising edge) and ck_o (its complement:
* the odd bits). Split: an inverter makes p = not a, an always-on transmission gate makes q = a
* with about the inverter's delay, and a weak cross-coupled pair between p and q pulls their
* crossings together. Then three inverters on each side (fan-out about 4, 4 and 8) drive the loads.
* ck_e and ck_o rise through the same kind of stages, so the odd sampling edge (ck_o rising) keeps
* half a period from the even one (ck_e rising) whatever the corner's p:n strength.
* Ports: a (in, rail strobe from the spine through the slice's 20 um branch), ck_e (out, rail, in
*   phase with a), ck_o (out, rail, complement of a), vdd vss (supply vdd_rx).
* Load, each output: about 30 fF (one sampler's clock, one demux8's 8+ flip-flop clocks and, on
*   ck_e, the div8) plus its wire; the bench `python3 benches/blocks/dly.py` puts 30 fF x cfac and
*   the 0.15 fF wire on each. The input, with the switch path, is about 0.6 fF (measured by the same
*   bench, --cin).
* Sized from sizing/delay_inv_<p>.csv and the named sweep `python3 benches/blocks/dly.py
*   --buf-sweep` (crossing skew of ck_e against ck_o at tt, ss and ff; doc/notes/strobe.md).
.subckt strb_buf a ck_e ck_o vdd vss
* split into two phases
Nip p a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}         ; first inverter, p:n 3:2 as the delay line, into e1 (5 fins) and a keeper: fo about 1.5, delay_inv_tt.csv nfin=3 fo=1: 3.42 ps
Nin p a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pull-down
Ntn a vdd q vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pass nmos, gate at vdd: with Ntp it matches the inverter's delay into the same load: odd-minus-even 0.90 ps at tt with 2 fins, 1.88 with 1, 0.56 with 3 (one-fin keepers, buf sweep); 2 fins keep the crossing skew lower
Ntp a vss q vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pass pmos, gate at vss: passes the upper half of the swing
Nkpp p q vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; keeper p from q, two fins: ck_o-rising-minus-ck_e-rising 0.05 ps off half a period at tt, -0.78 at ss, -0.22 at ff, against 0.90/0.37/0.41 with one fin (buf sweep)
Nkpn p q vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; keeper pull-down
Nkqp q p vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; keeper q from p
Nkqn q p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; keeper pull-down
* ck_e side: three inverters from p
Ne1p e1 p vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; 5 fins (0.3 fF) into 20 fins (1.2 fF): fo 4, delay_inv_tt.csv nfin=3 fo=4: 6.36 ps
Ne1n e1 p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; pull-down
Ne2p e2 e1 vdd vdd pmos_lvt nfin=12 asej={12*afin} adej={12*afin} psej={12*pfin} pdej={12*pfin}     ; 20 fins into 72 fins (4.3 fF): fo 3.6, delay_inv_tt.csv nfin=12 fo=4: 5.89 ps
Ne2n e2 e1 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}      ; pull-down
Ne3p ck_e e2 vdd vdd pmos_lvt nfin=40 asej={40*afin} adej={40*afin} psej={40*pfin} pdej={40*pfin}   ; output stage, 72 fins (4.3 fF): 30 fF + wire is fo 7; p:n 40:32 puts ck_e's rise and ck_o's fall together: crossing skew 1.7/0.1 ps at tt, 1.7/0.8 at ss, against 3.3/-1.5 with 48:32 (buf sweep)
Ne3n ck_e e2 vss vss nmos_lvt nfin=32 asej={32*afin} adej={32*afin} psej={32*pfin} pdej={32*pfin}   ; pull-down: delay_inv_tt.csv nfin=16 fo=8: 9.87 ps, tr 15.68 ps
* ck_o side: three inverters from q, equal to the ck_e side
No1p o1 q vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; as Ne1p
No1n o1 q vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; as Ne1n
No2p o2 o1 vdd vdd pmos_lvt nfin=12 asej={12*afin} adej={12*afin} psej={12*pfin} pdej={12*pfin}     ; as Ne2p
No2n o2 o1 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}      ; as Ne2n
No3p ck_o o2 vdd vdd pmos_lvt nfin=40 asej={40*afin} adej={40*afin} psej={40*pfin} pdej={40*pfin}   ; as Ne3p
No3n ck_o o2 vss vss nmos_lvt nfin=32 asej={32*afin} adej={32*afin} psej={32*pfin} pdej={32*pfin}   ; as Ne3n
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
