* sampler: StrongARM comparator with an SR latch. On the rising edge of ck it compares inp with
* inn and sets q = 1 if inp > inn (qb = not q); q and qb are held for the full clock period, through
* the reset phase (ck low), until the next rising edge. Also the calibration comparator.
* Ports: inp (in, data dq, about 0.17 to 0.52 V, common mode about 0.35 V = vref),
*        inn (in, reference vref from vref_dac), ck (in, rail-to-rail strobe phase ck_e or ck_o),
*        ofs_0..ofs_5 (in, static rail levels, offset trim code, bit 0 the LSB, 32 nominal),
*        q qb (out, rail-to-rail CMOS, 3-fin drivers; q drives the first demux8 stage), vdd vss (supply vdd_rx).
* Input pair: nmos_lvt, chosen by the named sweep `python3 benches/blocks/sampler.py --pair-sweep`
* (n-input against p-input StrongARM at equal fins, ss: worst resolve 31.3 ps n-input, 55.4 ps
* p-input at 16/16/4 fins; all rows in doc/notes/rx.md): at the 0.35 V common
* mode the nmos sits at vgs 0.35 V (gmid_nmos_lvt_ss.csv vgs=0.350: 4.99 uA/fin, ft 233 GHz) while the
* pmos gets |vgs| 0.315 V (gmid_pmos_lvt_ss.csv vgs=0.310-0.320: 2.7-3.1 uA/fin, ft 126-132 GHz), and
* the p-input version also needs an inverted clock. Sizes from the same sweep at ss (resolve of 20 mV,
* clock edge to q at vdd/2) and from delay_inv_ss.csv for the latch.
.subckt sampler inp inn ck ofs_0 ofs_1 ofs_2 ofs_3 ofs_4 ofs_5 q qb vdd vss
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
* offset trim: code inverters (static, one fin: they only hold gates and varactor wells)
Nib0p ofsb_0 ofs_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_0 = not ofs_0; one fin, static
Nib0n ofsb_0 ofs_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib0p
Nib1p ofsb_1 ofs_1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_1 = not ofs_1; one fin, static
Nib1n ofsb_1 ofs_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib1p
Nib2p ofsb_2 ofs_2 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_2 = not ofs_2; one fin, static
Nib2n ofsb_2 ofs_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib2p
Nib3p ofsb_3 ofs_3 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_3 = not ofs_3; one fin, static
Nib3n ofsb_3 ofs_3 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib3p
Nib4p ofsb_4 ofs_4 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_4 = not ofs_4; one fin, static
Nib4n ofsb_4 ofs_4 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib4p
Nib5p ofsb_5 ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; ofsb_5 = not ofs_5; one fin, static
Nib5n ofsb_5 ofs_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; as Nib5p
Nix5p ofsx_5 ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; ofsx_5 = ofs_5 buffered, so the port never carries the varactor's kick
Nix5n ofsx_5 ofsb_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; as Nix5p
* branch enables: gp_k = ofs_5 and ofs_k (raise the trip), gn_k = not ofs_5 and not ofs_k (lower it)
Ngp1pa gp1_m ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; gp_1 = nor(ofsb_5, ofsb_1); one fin, static
Ngp1pb gp_1 ofsb_1 gp1_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; NOR2
Ngp1na gp_1 ofsb_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngp1nb gp_1 ofsb_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngn1pa gn1_m ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; gn_1 = nor(ofs_5, ofs_1); one fin, static
Ngn1pb gn_1 ofs_1 gn1_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; NOR2
Ngn1na gn_1 ofs_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngn1nb gn_1 ofs_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngp2pa gp2_m ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; gp_2 = nor(ofsb_5, ofsb_2); one fin, static
Ngp2pb gp_2 ofsb_2 gp2_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; NOR2
Ngp2na gp_2 ofsb_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngp2nb gp_2 ofsb_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngn2pa gn2_m ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; gn_2 = nor(ofs_5, ofs_2); one fin, static
Ngn2pb gn_2 ofs_2 gn2_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; NOR2
Ngn2na gn_2 ofs_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngn2nb gn_2 ofs_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngp3pa gp3_m ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; gp_3 = nor(ofsb_5, ofsb_3); one fin, static
Ngp3pb gp_3 ofsb_3 gp3_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; NOR2
Ngp3na gp_3 ofsb_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngp3nb gp_3 ofsb_3 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngn3pa gn3_m ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; gn_3 = nor(ofs_5, ofs_3); one fin, static
Ngn3pb gn_3 ofs_3 gn3_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; NOR2
Ngn3na gn_3 ofs_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngn3nb gn_3 ofs_3 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngp4pa gp4_m ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; gp_4 = nor(ofsb_5, ofsb_4); one fin, static
Ngp4pb gp_4 ofsb_4 gp4_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; NOR2
Ngp4na gp_4 ofsb_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngp4nb gp_4 ofsb_4 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; NOR2
Ngn4pa gn4_m ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; gn_4 = nor(ofs_5, ofs_4); one fin, static
Ngn4pb gn_4 ofs_4 gn4_m vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; NOR2
Ngn4na gn_4 ofs_5 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
Ngn4nb gn_4 ofs_4 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NOR2
* varactor drives: vn low for ofs_5 and ofs_0, vp low for not ofs_5 and not ofs_0
Nvnpa vn ofs_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}           ; vn = nand(ofs_5, ofs_0); one fin, static
Nvnpb vn ofs_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}           ; NAND2
Nvnna vn ofs_5 vn_m vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}          ; NAND2
Nvnnb vn_m ofs_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}         ; NAND2
Nvppa vp ofsb_5 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}          ; vp = nand(ofsb_5, ofsb_0); one fin, static
Nvppb vp ofsb_0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}          ; NAND2
Nvpna vp ofsb_5 vp_m vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}         ; NAND2
Nvpnb vp_m ofsb_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}        ; NAND2
* least step: nmos varactors on the integrating nodes, on while their wells (source and drain) are low
Nvarn vn xn vn vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}               ; 2 fins: about half the step of the first current branch (tt, trim table)
Nvard vdd xn vdd vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}             ; never on: gives xn the same off varactors as xp at code 32
Nvarp vp xp vp vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}               ; mirror of Nvarn
Nvarx ofsx_5 xp ofsx_5 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; on for every code below 32, so that code 31 is one step below 32
* current branches: an nmos from an integrating node to the tail, its gate on the inputs,
* enabled at its source. Part of each branch's fins sit on the other input, so the trip
* moves about linearly with the code on both sides (trim table at tt, receiver notes).
Ntp1a xp inn jp_1 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}            ; 2 of 2 fins on inn: bit 1 raises the trip by about 2 steps
Nep1 jp_1 gp_1 tail vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}          ; enable, as wide as the branch so it adds little drop
Rjp1 jp_1 vss {1g*rfac}                                                                                  ; 0.3 nA: holds the node while its branch is off. Without it the operating point of eight samplers at code 32 in one deck failed
Ntn1a xn inp jn_1 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}            ; 2 of 2 fins on inp: bit 1 lowers the trip by about 2 steps
Nen1 jn_1 gn_1 tail vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}          ; as Nep1
Rjn1 jn_1 vss {1g*rfac}                                                                                  ; as Rjp1
Ntp2a xp inn jp_2 vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}            ; 3 of 4 fins on inn: bit 2 raises the trip by about 4 steps
Ntp2b xp inp jp_2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}            ; 1 fin on inp: keep the step size even at large codes
Nep2 jp_2 gp_2 tail vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; as Nep1
Rjp2 jp_2 vss {1g*rfac}                                                                                  ; as Rjp1
Ntn2a xn inp jn_2 vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}            ; 3 of 4 fins on inp: bit 2 lowers the trip by about 4 steps
Ntn2b xn inn jn_2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}            ; 1 fin on inn: keep the step size even at large codes
Nen2 jn_2 gn_2 tail vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; as Nep1
Rjn2 jn_2 vss {1g*rfac}                                                                                  ; as Rjp1
Ntp3a xp inn jp_3 vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}            ; 6 of 8 fins on inn: bit 3 raises the trip by about 8 steps
Ntp3b xp inp jp_3 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}            ; 2 fins on inp: keep the step size even at large codes
Nep3 jp_3 gp_3 tail vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}          ; as Nep1
Rjp3 jp_3 vss {1g*rfac}                                                                                  ; as Rjp1
Ntn3a xn inp jn_3 vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin}            ; 5 of 8 fins on inp: bit 3 lowers the trip by about 8 steps
Ntn3b xn inn jn_3 vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}            ; 3 fins on inn: keep the step size even at large codes
Nen3 jn_3 gn_3 tail vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}          ; as Nep1
Rjn3 jn_3 vss {1g*rfac}                                                                                  ; as Rjp1
Ntp4a xp inn jp_4 vss nmos_lvt nfin=11 asej={11*afin} adej={11*afin} psej={11*pfin} pdej={11*pfin}       ; 11 of 16 fins on inn: bit 4 raises the trip by about 16 steps
Ntp4b xp inp jp_4 vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin}            ; 5 fins on inp: keep the step size even at large codes
Nep4 jp_4 gp_4 tail vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}     ; as Nep1
Rjp4 jp_4 vss {1g*rfac}                                                                                  ; as Rjp1
Ntn4a xn inp jn_4 vss nmos_lvt nfin=9 asej={9*afin} adej={9*afin} psej={9*pfin} pdej={9*pfin}            ; 9 of 16 fins on inp: bit 4 lowers the trip by about 16 steps
Ntn4b xn inn jn_4 vss nmos_lvt nfin=7 asej={7*afin} adej={7*afin} psej={7*pfin} pdej={7*pfin}            ; 7 fins on inn: keep the step size even at large codes
Nen4 jn_4 gn_4 tail vss nmos_lvt nfin=16 asej={16*afin} adej={16*afin} psej={16*pfin} pdej={16*pfin}     ; as Nep1
Rjn4 jn_4 vss {1g*rfac}                                                                                  ; as Rjp1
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
Cw_ofs_0 ofs_0 vss {0.15f*cfac*wlf}
Cw_ofs_1 ofs_1 vss {0.15f*cfac*wlf}
Cw_ofs_2 ofs_2 vss {0.15f*cfac*wlf}
Cw_ofs_3 ofs_3 vss {0.15f*cfac*wlf}
Cw_ofs_4 ofs_4 vss {0.15f*cfac*wlf}
Cw_ofs_5 ofs_5 vss {0.15f*cfac*wlf}
Cw_ofsb_0 ofsb_0 vss {0.15f*cfac*wlf}
Cw_ofsb_1 ofsb_1 vss {0.15f*cfac*wlf}
Cw_ofsb_2 ofsb_2 vss {0.15f*cfac*wlf}
Cw_ofsb_3 ofsb_3 vss {0.15f*cfac*wlf}
Cw_ofsb_4 ofsb_4 vss {0.15f*cfac*wlf}
Cw_ofsb_5 ofsb_5 vss {0.15f*cfac*wlf}
Cw_ofsx_5 ofsx_5 vss {0.15f*cfac*wlf}
Cw_gp_1 gp_1 vss {0.15f*cfac*wlf}
Cw_gn_1 gn_1 vss {0.15f*cfac*wlf}
Cw_gp_2 gp_2 vss {0.15f*cfac*wlf}
Cw_gn_2 gn_2 vss {0.15f*cfac*wlf}
Cw_gp_3 gp_3 vss {0.15f*cfac*wlf}
Cw_gn_3 gn_3 vss {0.15f*cfac*wlf}
Cw_gp_4 gp_4 vss {0.15f*cfac*wlf}
Cw_gn_4 gn_4 vss {0.15f*cfac*wlf}
Cw_gp1_m gp1_m vss {0.15f*cfac*wlf}
Cw_gn1_m gn1_m vss {0.15f*cfac*wlf}
Cw_gp2_m gp2_m vss {0.15f*cfac*wlf}
Cw_gn2_m gn2_m vss {0.15f*cfac*wlf}
Cw_gp3_m gp3_m vss {0.15f*cfac*wlf}
Cw_gn3_m gn3_m vss {0.15f*cfac*wlf}
Cw_gp4_m gp4_m vss {0.15f*cfac*wlf}
Cw_gn4_m gn4_m vss {0.15f*cfac*wlf}
Cw_vn vn vss {0.15f*cfac*wlf}
Cw_vn_m vn_m vss {0.15f*cfac*wlf}
Cw_vp vp vss {0.15f*cfac*wlf}
Cw_vp_m vp_m vss {0.15f*cfac*wlf}
Cw_jp_1 jp_1 vss {0.15f*cfac*wlf}
Cw_jn_1 jn_1 vss {0.15f*cfac*wlf}
Cw_jp_2 jp_2 vss {0.15f*cfac*wlf}
Cw_jn_2 jn_2 vss {0.15f*cfac*wlf}
Cw_jp_3 jp_3 vss {0.15f*cfac*wlf}
Cw_jn_3 jn_3 vss {0.15f*cfac*wlf}
Cw_jp_4 jp_4 vss {0.15f*cfac*wlf}
Cw_jn_4 jn_4 vss {0.15f*cfac*wlf}
.ends
