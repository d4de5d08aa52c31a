*-----------------------------------------------------------------------------------------------
* strb_buf.sp    The slice's strobe buffer with the ck_o trim
*-----------------------------------------------------------------------------------------------
.subckt strb_buf a trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 ck_e ck_o vdd vss

* ---- split into two phases ----
Nip p a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}                 ; 3:2 as the delay line, into e1 (7 fins): delay_inv_tt.csv nfin=3 fo=1: 3.42 ps
Nin p a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}                 ; pull-down
Ntn a vdd q vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}                 ; pass nmos, one fin: with two, q fell ahead of p and ck_o rose 2.9 ps early at ss
Ntp a vss q vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}                 ; pass pmos: the upper half of the swing; one fin as Ntn

* ---- ck_e side, loads fixed at code 32 ----
Ne1p e1 p vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}               ; 4:3, into the two predrivers' 54 fins: fo 8; 3:2 left seed 2102 at ss 19.0 ps early against 18.8 ps of late reach
Ne1n e1 p vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}               ; pull-down
Ne2pp e2p e1 vdd vdd pmos_lvt nfin=40 asej={40*afin} adej={40*afin} psej={40*pfin} pdej={40*pfin}       ; about five times the pull-down's current: the rise must end within the strobe's high phase, about 64 ps at ss under seed 2102, where 28 fins left the late reach short of the seed's skew (dly bench)
Ne2pn e2p e1 vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; sets the trim: 63 units of about 0.23 fF, -19.99 / +19.89 ps at ss under seed 2102 (ambl.strobe.cko_trim_table); 0.05 fF stopped ck_o at code 63 at ss under seed 2101
Ne2np e2n e1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}            ; slow rise of the nmos gate: ck_e and ck_o fall about as late as they rise at code 32
Ne2nn e2n e1 vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; fast fall: the output nmos is off before its pmos turns on, at code 0 too
Cf_e2n e2n vss {3.0f*cfac}                                                                          ; with Ne2np: ck_e high 83.5 ps at tt, 87.4 at ss (sizing/cko_trim_sweep.py)
Ne3pp e3p e2p vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}           ; restores the trimmed node's slow edge: that node need only cross this gate's trip level within its phase
Ne3pn e3p e2p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}           ; pull-down
Ne4pp e4p e3p vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; 10 fins into the output pmos's 20: fo 2
Ne4pn e4p e3p vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; pull-down
Ne5p ck_e e4p vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}      ; 36 fins for one sampler, one demux8 and div8 (8.2 to 8.6 fF at tt) and wire: fo about 4
Ne5n ck_e e2n vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}      ; pull-down

* ---- ck_o side, trimmed ----
No1p o1 q vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}               ; as Ne1p
No1n o1 q vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}               ; as Ne1n
No2pp o2p o1 vdd vdd pmos_lvt nfin=40 asej={40*afin} adej={40*afin} psej={40*pfin} pdej={40*pfin}       ; as Ne2pp
No2pn o2p o1 vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; as Ne2pn
No2np o2n o1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}            ; as Ne2np
No2nn o2n o1 vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; as Ne2nn
Cf_o2n o2n vss {3.0f*cfac}
No3pp o3p o2p vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}           ; as Ne3pp
No3pn o3p o2p vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}           ; as Ne3pn
No4pp o4p o3p vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}           ; as Ne4pp
No4pn o4p o3p vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}           ; as Ne4pn
No5p ck_o o4p vdd vdd pmos_lvt nfin=20 asej={20*afin} adej={20*afin} psej={20*pfin} pdej={20*pfin}      ; as Ne5p
No5n ck_o o2n vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}      ; as Ne5n

* ---- trim bits inverted for the pmos switches ----
Ntb0p tb_0 trim_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb0n tb_0 trim_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb1p tb_1 trim_1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb1n tb_1 trim_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb2p tb_2 trim_2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb2n tb_2 trim_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb3p tb_3 trim_3 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb3n tb_3 trim_3 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Ntb4p tb_4 trim_4 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Ntb4n tb_4 trim_4 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Ntb5p tb_5 trim_5 vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; about a fin for eight switch fins: with one fin on bit 5 the scan read code 32 0.36 ps early against code 31 (tt, seed 2101)
Ntb5n tb_5 trim_5 vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}

* ---- ck_e's loads: bit 5 on, bits 0 to 4 off ----
Ns_e2p_5 e2p vss e2p_m5 vdd pmos_lvt nfin=32 asej={32*afin} adej={32*afin} psej={32*pfin} pdej={32*pfin}
Cl_e2p_5 e2p_m5 vss {32*0.035f*cfac}
Cw_e2p_m5 e2p_m5 vss {0.15f*cfac*wlf}
Cr_e2p_m5 e2p_m5 vss {31*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_e2p_4 e2p vdd e2p_m4 vdd pmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}
Cl_e2p_4 e2p_m4 vss {16*0.035f*cfac}
Cw_e2p_m4 e2p_m4 vss {0.15f*cfac*wlf}
Cr_e2p_m4 e2p_m4 vss {15*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_e2p_3 e2p vdd e2p_m3 vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cl_e2p_3 e2p_m3 vss {8*0.035f*cfac}
Cw_e2p_m3 e2p_m3 vss {0.15f*cfac*wlf}
Cr_e2p_m3 e2p_m3 vss {7*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_e2p_2 e2p vdd e2p_m2 vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cl_e2p_2 e2p_m2 vss {4*0.035f*cfac}
Cw_e2p_m2 e2p_m2 vss {0.15f*cfac*wlf}
Cr_e2p_m2 e2p_m2 vss {3*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_e2p_1 e2p vdd e2p_m1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cl_e2p_1 e2p_m1 vss {2*0.035f*cfac}
Cw_e2p_m1 e2p_m1 vss {0.15f*cfac*wlf}
Cr_e2p_m1 e2p_m1 vss {1*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_e2p_0 e2p vdd e2p_m0 vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cl_e2p_0 e2p_m0 vss {1*0.035f*cfac}
Cw_e2p_m0 e2p_m0 vss {0.15f*cfac*wlf}

* ---- ck_o's switched loads ----
Ns_o2p_5 o2p tb_5 o2p_m5 vdd pmos_lvt nfin=32 asej={32*afin} adej={32*afin} psej={32*pfin} pdej={32*pfin}
Cl_o2p_5 o2p_m5 vss {32*0.035f*cfac}
Cw_o2p_m5 o2p_m5 vss {0.15f*cfac*wlf}
Cr_o2p_m5 o2p_m5 vss {31*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_o2p_4 o2p tb_4 o2p_m4 vdd pmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}
Cl_o2p_4 o2p_m4 vss {16*0.035f*cfac}
Cw_o2p_m4 o2p_m4 vss {0.15f*cfac*wlf}
Cr_o2p_m4 o2p_m4 vss {15*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_o2p_3 o2p tb_3 o2p_m3 vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}
Cl_o2p_3 o2p_m3 vss {8*0.035f*cfac}
Cw_o2p_m3 o2p_m3 vss {0.15f*cfac*wlf}
Cr_o2p_m3 o2p_m3 vss {7*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_o2p_2 o2p tb_2 o2p_m2 vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}
Cl_o2p_2 o2p_m2 vss {4*0.035f*cfac}
Cw_o2p_m2 o2p_m2 vss {0.15f*cfac*wlf}
Cr_o2p_m2 o2p_m2 vss {3*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_o2p_1 o2p tb_1 o2p_m1 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}
Cl_o2p_1 o2p_m1 vss {2*0.035f*cfac}
Cw_o2p_m1 o2p_m1 vss {0.15f*cfac*wlf}
Cr_o2p_m1 o2p_m1 vss {1*0.15f*cfac*wlf}                                                      ; the route of the bit's other units
Ns_o2p_0 o2p tb_0 o2p_m0 vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Cl_o2p_0 o2p_m0 vss {1*0.035f*cfac}
Cw_o2p_m0 o2p_m0 vss {0.15f*cfac*wlf}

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
Cw_e2p e2p vss {0.15f*cfac*wlf}
Cw_e3p e3p vss {0.15f*cfac*wlf}
Cw_e4p e4p vss {0.15f*cfac*wlf}
Cw_e2n e2n vss {0.15f*cfac*wlf}
Cw_o1 o1 vss {0.15f*cfac*wlf}
Cw_o2p o2p vss {0.15f*cfac*wlf}
Cw_o3p o3p vss {0.15f*cfac*wlf}
Cw_o4p o4p vss {0.15f*cfac*wlf}
Cw_o2n o2n vss {0.15f*cfac*wlf}
Cw_tb_0 tb_0 vss {0.15f*cfac*wlf}
Cw_tb_1 tb_1 vss {0.15f*cfac*wlf}
Cw_tb_2 tb_2 vss {0.15f*cfac*wlf}
Cw_tb_3 tb_3 vss {0.15f*cfac*wlf}
Cw_tb_4 tb_4 vss {0.15f*cfac*wlf}
Cw_tb_5 tb_5 vss {0.15f*cfac*wlf}
.ends strb_buf
