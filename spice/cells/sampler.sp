* sampler: StrongARM comparator with an SR latch. On the rising edge of ck it compares inp with
* inn and sets q = 1 if inp > inn (qb = not q); q and qb are held for the full clock period, through
* the reset phase (ck low), until the next rising edge. Also the calibration comparator.
* Ports: inp (in, data dq, about 0.17 to 0.52 V, common mode about 0.35 V = vref),
*        inn (in, reference vref from vref_dac), ck (in, rail-to-rail strobe phase ck_e or ck_o),
*        trd_0..4, tru_0..4, trus (in, static, active low: the offset trim, all high at code 32),
*        q qb (out, rail-to-rail CMOS, 3-fin drivers; q drives the first demux8 stage), vdd vss (supply vdd_rx).
* Input pair: nmos_lvt, chosen by the named sweep `python3 benches/blocks/sampler.py --pair-sweep`
* (n-input against p-input StrongARM at equal fins, ss: worst resolve 31.3 ps n-input, 55.4 ps
* p-input at 16/16/4 fins; all rows in doc/notes/rx.md): at the 0.35 V common
* mode the nmos sits at vgs 0.35 V (gmid_nmos_lvt_ss.csv vgs=0.350: 4.99 uA/fin, ft 233 GHz) while the
* pmos gets |vgs| 0.315 V (gmid_pmos_lvt_ss.csv vgs=0.310-0.320: 2.7-3.1 uA/fin, ft 126-132 GHz), and
* the p-input version also needs an inverted clock. Sizes from the same sweep at ss (resolve of 20 mV,
* clock edge to q at vdd/2) and from delay_inv_ss.csv for the latch.
.subckt sampler inp inn ck trd_0 trd_1 trd_2 trd_3 trd_4 tru_0 tru_1 tru_2 tru_3 tru_4 trus q qb vdd vss
* clocked tail and input pair (evaluation phase, ck high)
Ntail tail ck vss vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}   ; as wide as the pair so the pair keeps vgs near 0.35 V: pair sweep at ss, worst resolve 40.8 ps (tail and pair 8), 34.4 ps (12), 31.3 ps (16)
Nin1 xn inp tail vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}    ; gmid_nmos_lvt_ss.csv vgs=0.350: gm/ID 10.9, 4.99 uA/fin, ft 233 GHz; 16 fins: pair sweep above, and 4x the latch pair so the latch's offset is divided by about 4
Nin2 xp inn tail vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}    ; matched to Nin1
* regenerative cross-coupled pairs
Nln1 on op xn vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}        ; latch nmos: pair sweep at ss, 4 fins 31.3 ps, 6 fins 31.6 ps: the smaller one, for the offset ratio
Nln2 op on xp vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}        ; matched to Nln1
Nlp1 on op vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; latch pmos, swept with the nmos: restores the high side to vdd for the SR latch
Nlp2 op on vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; matched to Nlp1
* reset (precharge) while ck low: outputs and internal nodes to vdd
Nrs1 on ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; precharges on (about 2 fF) within the 63 ps low phase at ss: delay_inv_ss.csv nfin=2 fo=4: 8.8 ps
Nrs2 op ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; matched to Nrs1
Nrs3 xn ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; precharges xn, so no memory of the last decision (hysteresis) is left
Nrs4 xp ck vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; matched to Nrs3
* SR latch: two NAND2 (on falls: q set; op falls: q reset; both high in reset: hold) plus a direct
* pull-down on each output from the opposite StrongARM node through an inverter, so q falls two fast
* stages after op (not two NAND2 in turn): worst resolve at ss 47.8 ps with the plain NAND2 latch,
* 31.6 ps with this one (6-fin latch pair; python3 benches/blocks/sampler.py --corner ss on the
* two versions of this cell, receiver design notes)
Nsp1 q on vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; q rise one stage after on falls: delay_inv_ss.csv nfin=3 fo=2: 5.8 ps
Nsp2 q qb vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; feedback: only holds q high through the reset phase; 1 fin so the reset pull-down Nqpd wins at once
Nsn1 q on sa vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}         ; NAND2 stack, fast input (on) next to the output
Nsn2 sa qb vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; NAND2 stack
Nrp1 qb op vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; mirror of the q gate
Nrp2 qb q vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; mirror of Nsp2
Nrn1 qb op sb vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; NAND2 stack
Nrn2 sb q vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; NAND2 stack
Nrip ri op vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; ri = not op: delay_inv_ss.csv nfin=2 fo=2: 6.3 ps; its threshold sits below the common-mode dip of op (held q moves 15 mV at ss)
Nrin ri op vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; as Nrip
Nsip si on vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; si = not on, mirror of ri
Nsin si on vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; as Nsip
Nqpd q ri vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}        ; direct reset of q: 4 fins, 31.6 ps worst at ss (3 fins: 32.8 ps)
Nqbpd qb si vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; mirror of Nqpd
* offset trim: binary pull-ups onto xp (trd, trip lower) and xn (tru, trus, trip higher), active low.
* Bit k is 2^k fins behind unit/2^k, so the switch's share of every branch is the same; the
* units come from python3 sizing/ofs_trim_sweep.py at tt (receiver notes, offset trim).
Nd0 ud0 trd_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; one fin, the unit switch
Rd0 ud0 xp {150k*rfac}    ; unit 150k: trip lower about 1.5 mV a unit (sweep at 206k and 96k, tt)
Nd1 ud1 trd_1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; 2 fins, so its on resistance is unit/2 of the same share
Rd1 ud1 xp {75k*rfac}    ; unit/2
Nd2 ud2 trd_2 vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; 4 fins, so its on resistance is unit/4 of the same share
Rd2 ud2 xp {37.5k*rfac}    ; unit/4
Nd3 ud3 trd_3 vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}    ; 8 fins, so its on resistance is unit/8 of the same share
Rd3 ud3 xp {18.75k*rfac}    ; unit/8
Nd4 ud4 trd_4 vdd vdd pmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}    ; 16 fins, so its on resistance is unit/16 of the same share
Rd4 ud4 xp {9.375k*rfac}    ; unit/16
Nu0 uu0 tru_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; one fin, the unit switch
Ru0 uu0 xn {110k*rfac}    ; unit 110k: trip higher about 1.5 mV a unit (sweep at 206k and 96k, tt)
Nu1 uu1 tru_1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; 2 fins, so its on resistance is unit/2 of the same share
Ru1 uu1 xn {55k*rfac}    ; unit/2
Nu2 uu2 tru_2 vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; 4 fins, so its on resistance is unit/4 of the same share
Ru2 uu2 xn {27.5k*rfac}    ; unit/4
Nu3 uu3 tru_3 vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}    ; 8 fins, so its on resistance is unit/8 of the same share
Ru3 uu3 xn {13.75k*rfac}    ; unit/8
Nu4 uu4 tru_4 vdd vdd pmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}    ; 16 fins, so its on resistance is unit/16 of the same share
Ru4 uu4 xn {6.875k*rfac}    ; unit/16
Nus uus trus vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; base unit of the upper half, so code 31 is one unit from code 32
Rus uus xn {110k*rfac}    ; as Ru0
* wire loads, one a net
Cw_inp inp vss {0.15f*cfac*wlf}
Cw_inn inn vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_q q vss {0.15f*cfac*wlf}
Cw_qb qb vss {0.15f*cfac*wlf}
Cw_tail tail vss {0.15f*cfac*wlf}
Cw_xn xn vss {0.15f*cfac*wlf}
Cw_xp xp vss {0.15f*cfac*wlf}
Cw_on on vss {0.15f*cfac*wlf}
Cw_op op vss {0.15f*cfac*wlf}
Cw_sa sa vss {0.15f*cfac*wlf}
Cw_sb sb vss {0.15f*cfac*wlf}
Cw_ri ri vss {0.15f*cfac*wlf}
Cw_si si vss {0.15f*cfac*wlf}
Cw_trd_0 trd_0 vss {0.15f*cfac*wlf}
Cw_trd_1 trd_1 vss {0.15f*cfac*wlf}
Cw_trd_2 trd_2 vss {0.15f*cfac*wlf}
Cw_trd_3 trd_3 vss {0.15f*cfac*wlf}
Cw_trd_4 trd_4 vss {0.15f*cfac*wlf}
Cw_tru_0 tru_0 vss {0.15f*cfac*wlf}
Cw_tru_1 tru_1 vss {0.15f*cfac*wlf}
Cw_tru_2 tru_2 vss {0.15f*cfac*wlf}
Cw_tru_3 tru_3 vss {0.15f*cfac*wlf}
Cw_tru_4 tru_4 vss {0.15f*cfac*wlf}
Cw_trus trus vss {0.15f*cfac*wlf}
Cw_ud0 ud0 vss {0.15f*cfac*wlf}
Cw_ud1 ud1 vss {0.15f*cfac*wlf}
Cw_ud2 ud2 vss {0.15f*cfac*wlf}
Cw_ud3 ud3 vss {0.15f*cfac*wlf}
Cw_ud4 ud4 vss {0.15f*cfac*wlf}
Cw_uu0 uu0 vss {0.15f*cfac*wlf}
Cw_uu1 uu1 vss {0.15f*cfac*wlf}
Cw_uu2 uu2 vss {0.15f*cfac*wlf}
Cw_uu3 uu3 vss {0.15f*cfac*wlf}
Cw_uu4 uu4 vss {0.15f*cfac*wlf}
Cw_uus uus vss {0.15f*cfac*wlf}
.ends
