*-----------------------------------------------------------------------------------------------
* strb_buf.sp    The slice's strobe buffer with the ck_o trim
*-----------------------------------------------------------------------------------------------
* ck_e follows a, ck_o is its complement. An inverter makes p = not a and an always-on
* transmission gate makes q = a with about the inverter's delay. A cross-coupled pair between p
* and q made a latch (hysteresis 132 mV at ss_cold), so there is none.
* Each side then has the same chain: a 3:2 inverter, four 6:4 trim inverters whose outputs carry
* switched loads, a 6:4 inverter and the 20:16 output stage. trim_0..trim_5 switch the loads of
* ck_o's side, binary, a higher code a later ck_o. ck_e's side carries the same loads with the
* gates tied to code 32, so both phases see the same load at code 32.
* A load is an ideal capacitor from the node to a private net and an nmos switch from that net to
* vss, as in dly_cell, so it loads the rising and the falling edge alike. Bit k is built from 2^k
* unit loads (0.3 fF, one fin, one unit wire each) spread over the four nodes, so every bit
* weighs exactly its binary share at every corner and wire-load factor.
* After a bit turns off, its private net floats and settles within one strobe period.
.subckt strb_buf a trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 ck_e ck_o vdd vss

* ---- split into two phases ----
Nip p a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}                 ; 3:2 as the delay line, into e1 (5 fins): delay_inv_tt.csv nfin=3 fo=1: 3.42 ps
Nin p a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}                 ; pull-down
Ntn a vdd q vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}                 ; pass nmos, one fin: with two, q fell ahead of p and ck_o rose 2.9 ps early at ss
Ntp a vss q vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}                 ; pass pmos: the upper half of the swing; one fin as Ntn

* ---- ck_e side, loads fixed at code 32 ----
Ne1p e1 p vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}               ; 3:2, as p and q see on both sides
Ne1n e1 p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}               ; pull-down
Net1p et1 e1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; 6:4: a unit load adds about 0.55 ps at tt (trim sweep) and 0.8 ps at ss (dly bench)
Net1n et1 e1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}            ; pull-down
Net2p et2 et1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net1p
Net2n et2 et1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net1n
Net3p et3 et2 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net1p
Net3n et3 et2 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net1n
Net4p et4 et3 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net1p
Net4n et4 et3 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net1n
Ne2p e2 et4 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}             ; 10 fins into the output stage's 36: fo 3.6
Ne2n e2 et4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}             ; pull-down, 3:2
Ne3p ck_e e2 vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}       ; 36 fins for one sampler, one demux8 and div8 (8.2 to 8.6 fF at tt) and wire: fo about 4
Ne3n ck_e e2 vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}       ; pull-down

* ---- ck_o side, trimmed ----
No1p o1 q vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}               ; as Ne1p
No1n o1 q vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}               ; as Ne1n
Not1p ot1 o1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; as Net1p
Not1n ot1 o1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}            ; as Net1n
Not2p ot2 ot1 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net2p
Not2n ot2 ot1 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net2n
Not3p ot3 ot2 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net3p
Not3n ot3 ot2 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net3n
Not4p ot4 ot3 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Net4p
Not4n ot4 ot3 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Net4n
No2p o2 ot4 vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}             ; as Ne2p
No2n o2 ot4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}             ; as Ne2n
No3p ck_o o2 vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}       ; as Ne3p
No3n ck_o o2 vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}       ; as Ne3n

* ---- ck_e's loads: bit 5 on, bits 0 to 4 off ----
Cl_et1_5 et1 et1_m5 {2.4f*cfac}                                                                         ; unit 0.3 fF: ck_o -27 to +23 ps at ss around code 32, -10.5 to +10.6 at ff (dly bench)
Ns_et1_5 et1_m5 vdd vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}     ; one fin a unit: about 7 kohm and 0.3 fF, 2 ps, inside the node's edge
Cw_et1_m5 et1_m5 vss {0.15f*cfac*wlf}
Cu_et1_m5 et1_m5 vss {7*0.15f*cfac*wlf}                                                                 ; the wires of the bit's other unit loads
Cl_et1_4 et1 et1_m4 {1.2f*cfac}
Ns_et1_4 et1_m4 vss vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_et1_m4 et1_m4 vss {0.15f*cfac*wlf}
Cu_et1_m4 et1_m4 vss {3*0.15f*cfac*wlf}
Cl_et1_3 et1 et1_m3 {0.6f*cfac}
Ns_et1_3 et1_m3 vss vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_et1_m3 et1_m3 vss {0.15f*cfac*wlf}
Cu_et1_m3 et1_m3 vss {1*0.15f*cfac*wlf}
Cl_et1_2 et1 et1_m2 {0.3f*cfac}
Ns_et1_2 et1_m2 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et1_m2 et1_m2 vss {0.15f*cfac*wlf}
Cl_et1_0 et1 et1_m0 {0.3f*cfac}
Ns_et1_0 et1_m0 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et1_m0 et1_m0 vss {0.15f*cfac*wlf}
Cl_et2_5 et2 et2_m5 {2.4f*cfac}
Ns_et2_5 et2_m5 vdd vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_et2_m5 et2_m5 vss {0.15f*cfac*wlf}
Cu_et2_m5 et2_m5 vss {7*0.15f*cfac*wlf}
Cl_et2_4 et2 et2_m4 {1.2f*cfac}
Ns_et2_4 et2_m4 vss vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_et2_m4 et2_m4 vss {0.15f*cfac*wlf}
Cu_et2_m4 et2_m4 vss {3*0.15f*cfac*wlf}
Cl_et2_3 et2 et2_m3 {0.6f*cfac}
Ns_et2_3 et2_m3 vss vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_et2_m3 et2_m3 vss {0.15f*cfac*wlf}
Cu_et2_m3 et2_m3 vss {1*0.15f*cfac*wlf}
Cl_et2_2 et2 et2_m2 {0.3f*cfac}
Ns_et2_2 et2_m2 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et2_m2 et2_m2 vss {0.15f*cfac*wlf}
Cl_et3_5 et3 et3_m5 {2.4f*cfac}
Ns_et3_5 et3_m5 vdd vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_et3_m5 et3_m5 vss {0.15f*cfac*wlf}
Cu_et3_m5 et3_m5 vss {7*0.15f*cfac*wlf}
Cl_et3_4 et3 et3_m4 {1.2f*cfac}
Ns_et3_4 et3_m4 vss vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_et3_m4 et3_m4 vss {0.15f*cfac*wlf}
Cu_et3_m4 et3_m4 vss {3*0.15f*cfac*wlf}
Cl_et3_3 et3 et3_m3 {0.6f*cfac}
Ns_et3_3 et3_m3 vss vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_et3_m3 et3_m3 vss {0.15f*cfac*wlf}
Cu_et3_m3 et3_m3 vss {1*0.15f*cfac*wlf}
Cl_et3_2 et3 et3_m2 {0.3f*cfac}
Ns_et3_2 et3_m2 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et3_m2 et3_m2 vss {0.15f*cfac*wlf}
Cl_et3_1 et3 et3_m1 {0.3f*cfac}
Ns_et3_1 et3_m1 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et3_m1 et3_m1 vss {0.15f*cfac*wlf}
Cl_et4_5 et4 et4_m5 {2.4f*cfac}
Ns_et4_5 et4_m5 vdd vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_et4_m5 et4_m5 vss {0.15f*cfac*wlf}
Cu_et4_m5 et4_m5 vss {7*0.15f*cfac*wlf}
Cl_et4_4 et4 et4_m4 {1.2f*cfac}
Ns_et4_4 et4_m4 vss vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_et4_m4 et4_m4 vss {0.15f*cfac*wlf}
Cu_et4_m4 et4_m4 vss {3*0.15f*cfac*wlf}
Cl_et4_3 et4 et4_m3 {0.6f*cfac}
Ns_et4_3 et4_m3 vss vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_et4_m3 et4_m3 vss {0.15f*cfac*wlf}
Cu_et4_m3 et4_m3 vss {1*0.15f*cfac*wlf}
Cl_et4_2 et4 et4_m2 {0.3f*cfac}
Ns_et4_2 et4_m2 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et4_m2 et4_m2 vss {0.15f*cfac*wlf}
Cl_et4_1 et4 et4_m1 {0.3f*cfac}
Ns_et4_1 et4_m1 vss vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_et4_m1 et4_m1 vss {0.15f*cfac*wlf}

* ---- ck_o's switched loads ----
Cl_ot1_5 ot1 ot1_m5 {2.4f*cfac}
Ns_ot1_5 ot1_m5 trim_5 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_ot1_m5 ot1_m5 vss {0.15f*cfac*wlf}
Cu_ot1_m5 ot1_m5 vss {7*0.15f*cfac*wlf}
Cl_ot1_4 ot1 ot1_m4 {1.2f*cfac}
Ns_ot1_4 ot1_m4 trim_4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_ot1_m4 ot1_m4 vss {0.15f*cfac*wlf}
Cu_ot1_m4 ot1_m4 vss {3*0.15f*cfac*wlf}
Cl_ot1_3 ot1 ot1_m3 {0.6f*cfac}
Ns_ot1_3 ot1_m3 trim_3 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_ot1_m3 ot1_m3 vss {0.15f*cfac*wlf}
Cu_ot1_m3 ot1_m3 vss {1*0.15f*cfac*wlf}
Cl_ot1_2 ot1 ot1_m2 {0.3f*cfac}
Ns_ot1_2 ot1_m2 trim_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot1_m2 ot1_m2 vss {0.15f*cfac*wlf}
Cl_ot1_0 ot1 ot1_m0 {0.3f*cfac}
Ns_ot1_0 ot1_m0 trim_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot1_m0 ot1_m0 vss {0.15f*cfac*wlf}
Cl_ot2_5 ot2 ot2_m5 {2.4f*cfac}
Ns_ot2_5 ot2_m5 trim_5 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_ot2_m5 ot2_m5 vss {0.15f*cfac*wlf}
Cu_ot2_m5 ot2_m5 vss {7*0.15f*cfac*wlf}
Cl_ot2_4 ot2 ot2_m4 {1.2f*cfac}
Ns_ot2_4 ot2_m4 trim_4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_ot2_m4 ot2_m4 vss {0.15f*cfac*wlf}
Cu_ot2_m4 ot2_m4 vss {3*0.15f*cfac*wlf}
Cl_ot2_3 ot2 ot2_m3 {0.6f*cfac}
Ns_ot2_3 ot2_m3 trim_3 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_ot2_m3 ot2_m3 vss {0.15f*cfac*wlf}
Cu_ot2_m3 ot2_m3 vss {1*0.15f*cfac*wlf}
Cl_ot2_2 ot2 ot2_m2 {0.3f*cfac}
Ns_ot2_2 ot2_m2 trim_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot2_m2 ot2_m2 vss {0.15f*cfac*wlf}
Cl_ot3_5 ot3 ot3_m5 {2.4f*cfac}
Ns_ot3_5 ot3_m5 trim_5 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_ot3_m5 ot3_m5 vss {0.15f*cfac*wlf}
Cu_ot3_m5 ot3_m5 vss {7*0.15f*cfac*wlf}
Cl_ot3_4 ot3 ot3_m4 {1.2f*cfac}
Ns_ot3_4 ot3_m4 trim_4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_ot3_m4 ot3_m4 vss {0.15f*cfac*wlf}
Cu_ot3_m4 ot3_m4 vss {3*0.15f*cfac*wlf}
Cl_ot3_3 ot3 ot3_m3 {0.6f*cfac}
Ns_ot3_3 ot3_m3 trim_3 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_ot3_m3 ot3_m3 vss {0.15f*cfac*wlf}
Cu_ot3_m3 ot3_m3 vss {1*0.15f*cfac*wlf}
Cl_ot3_2 ot3 ot3_m2 {0.3f*cfac}
Ns_ot3_2 ot3_m2 trim_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot3_m2 ot3_m2 vss {0.15f*cfac*wlf}
Cl_ot3_1 ot3 ot3_m1 {0.3f*cfac}
Ns_ot3_1 ot3_m1 trim_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot3_m1 ot3_m1 vss {0.15f*cfac*wlf}
Cl_ot4_5 ot4 ot4_m5 {2.4f*cfac}
Ns_ot4_5 ot4_m5 trim_5 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cw_ot4_m5 ot4_m5 vss {0.15f*cfac*wlf}
Cu_ot4_m5 ot4_m5 vss {7*0.15f*cfac*wlf}
Cl_ot4_4 ot4 ot4_m4 {1.2f*cfac}
Ns_ot4_4 ot4_m4 trim_4 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cw_ot4_m4 ot4_m4 vss {0.15f*cfac*wlf}
Cu_ot4_m4 ot4_m4 vss {3*0.15f*cfac*wlf}
Cl_ot4_3 ot4 ot4_m3 {0.6f*cfac}
Ns_ot4_3 ot4_m3 trim_3 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cw_ot4_m3 ot4_m3 vss {0.15f*cfac*wlf}
Cu_ot4_m3 ot4_m3 vss {1*0.15f*cfac*wlf}
Cl_ot4_2 ot4 ot4_m2 {0.3f*cfac}
Ns_ot4_2 ot4_m2 trim_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot4_m2 ot4_m2 vss {0.15f*cfac*wlf}
Cl_ot4_1 ot4 ot4_m1 {0.3f*cfac}
Ns_ot4_1 ot4_m1 trim_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cw_ot4_m1 ot4_m1 vss {0.15f*cfac*wlf}

* ---- wire loads, one a net ----
Cw_a a vss {0.15f*cfac*wlf}
Cw_trim_0 trim_0 vss {0.15f*cfac*wlf}
Cw_trim_1 trim_1 vss {0.15f*cfac*wlf}
Cw_trim_2 trim_2 vss {0.15f*cfac*wlf}
Cw_trim_3 trim_3 vss {0.15f*cfac*wlf}
Cw_trim_4 trim_4 vss {0.15f*cfac*wlf}
Cw_trim_5 trim_5 vss {0.15f*cfac*wlf}
Cw_ck_e ck_e vss {0.15f*cfac*wlf}
Cw_ck_o ck_o vss {0.15f*cfac*wlf}
Cw_p p vss {0.15f*cfac*wlf}
Cw_q q vss {0.15f*cfac*wlf}
Cw_e1 e1 vss {0.15f*cfac*wlf}
Cw_e2 e2 vss {0.15f*cfac*wlf}
Cw_o1 o1 vss {0.15f*cfac*wlf}
Cw_o2 o2 vss {0.15f*cfac*wlf}
Cw_et1 et1 vss {0.15f*cfac*wlf}
Cw_et2 et2 vss {0.15f*cfac*wlf}
Cw_et3 et3 vss {0.15f*cfac*wlf}
Cw_et4 et4 vss {0.15f*cfac*wlf}
Cw_ot1 ot1 vss {0.15f*cfac*wlf}
Cw_ot2 ot2 vss {0.15f*cfac*wlf}
Cw_ot3 ot3 vss {0.15f*cfac*wlf}
Cw_ot4 ot4 vss {0.15f*cfac*wlf}
.ends strb_buf
