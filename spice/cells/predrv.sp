* predrv: gating of one driver segment (drv_seg). Four timed gates of one kind each pair:
*   gp_mid = not(d and en_pu)            NAND2, drives the middle PMOS
*   gn_mid = (not d) and en_pd           NOR2(d, not en_pd), drives the middle NMOS
*   gp_out = not(db and bst and en_pu)   NAND2(db, bst and en_pu), drives the outer PMOS
*   gn_out = (not db) and bst and en_pd  NOR2(db, not(bst and en_pd)), drives the outer NMOS
* db is the inverted, delayed data (boost_dly yb), so a boosting segment's outer pair conducts
* only in the boost window after an edge; in steady state the outer device that is on sits in the
* half whose middle device is off, so steady impedance does not depend on bst. A disabled half
* holds both its transistors off. The mid and out gates are the same gate with the same load
* (drv_seg: Pout = Pmid, Nout = Nmid), and data enters on the input next to the output in both,
* so the mid and out paths have matched delays; the static enables go through minimum gates.
* Ports: d, db (in, rail CMOS data at 12.8 Gb/s); en_pu, en_pd, bst (in, static rail levels);
*   gp_mid, gn_mid, gp_out, gn_out (out, rail CMOS to drv_seg); vdd, vss (supply, vdd_tx).
* Sized from sizing/delay_inv_tt.csv and sizing/delay_inv_ss.csv and the gate capacitance of
* drv_seg's gates (0.043 fF a fin: python3 benches/blocks/drv.py cgate). d and db each load
* their driver with 25 fins (1.1 fF).
.subckt predrv d db en_pu en_pd bst gp_mid gn_mid gp_out gn_out vdd vss mult=1
.param cw={0.15f*cfac*wlf}
* static enables (DC during mission mode: minimum size)
Npenb  en_pd_b en_pd vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}  ; static level only: minimum
Nnenb  en_pd_b en_pd vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}  ; static level only: minimum
Npbp1  bp_b bst vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; NAND2(bst, en_pu), static: minimum
Npbp2  bp_b en_pu vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}     ; static: minimum
Nnbp1  bp_b bst sbp vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbp2  sbp en_pu vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}      ; static: minimum
Npbp   bp bp_b vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}        ; bp = bst and en_pu, static: minimum
Nnbp   bp bp_b vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}        ; static: minimum
Npbn1  bn_b bst vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; bn_b = NAND2(bst, en_pd), static: minimum
Npbn2  bn_b en_pd vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}     ; static: minimum
Nnbn1  bn_b bst sbn vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbn2  sbn en_pd vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}      ; static: minimum
* gp_mid = NAND2(d, en_pu): load Pmid 21 fins (0.9 fF) + 0.3 fF wire = 1.2 fF
Npm1   gp_mid d vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}       ; boost bench: at 4 fins the rise took 10.5 ps against 7.0 ps for the fall (pmos 29.6 uA a fin, nmos 37.3: gmid_*_tt.csv at vdd); 6 fins balance them
Npm2   gp_mid en_pu vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; holds gp_mid high when the pull-up is disabled; equal to Npm1 (same output capacitance as gp_out's gate)
Nnm1   gp_mid d snm vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}       ; stack of two: fall 7.0 ps into Pmid (boost bench), delay_inv_tt.csv nfin=4 fo=4: 6.5 ps
Nnm2   snm en_pu vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}      ; as Nnm1
* gn_mid = NOR2(d, en_pd_b): load Nmid 14 fins (0.60 fF) + 0.3 fF wire = 0.9 fF
Nnn1   gn_mid d vss vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}       ; boost bench: at 3 fins the fall took 9.9 ps against 5.5 ps for the stacked rise; 5 fins balance them
Nnn2   gn_mid en_pd_b vss vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult} ; holds gn_mid low when the pull-down is disabled; equal to Nnn1
Npn1   gn_mid d spn vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}       ; stack of two: rise 5.5 ps into Nmid (boost bench), delay_inv_tt.csv nfin=3 fo=4: 6.7 ps
Npn2   spn en_pd_b vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}    ; as Npn1
* gp_out = NAND2(db, bp): the same gate as gp_mid, the same load (Pout = Pmid)
Npo1   gp_out db vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}      ; as Npm1 (matched boost timing)
Npo2   gp_out bp vdd vdd pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}      ; as Npm2
Nno1   gp_out db sno vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}      ; as Nnm1
Nno2   sno bp vss vss nmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}         ; as Nnm2
* gn_out = NOR2(db, bn_b): the same gate as gn_mid, the same load (Nout = Nmid)
Nnq1   gn_out db vss vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}      ; as Nnn1 (matched boost timing)
Nnq2   gn_out bn_b vss vss nmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}    ; as Nnn2
Npq1   gn_out db spq vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}      ; as Npn1
Npq2   spq bn_b vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}       ; as Npn2
Cw_d       d       vss {cw} m={mult}
Cw_db      db      vss {cw} m={mult}
Cw_en_pu   en_pu   vss {cw} m={mult}
Cw_en_pd   en_pd   vss {cw} m={mult}
Cw_bst     bst     vss {cw} m={mult}
Cw_gp_mid  gp_mid  vss {cw} m={mult}
Cw_gn_mid  gn_mid  vss {cw} m={mult}
Cw_gp_out  gp_out  vss {cw} m={mult}
Cw_gn_out  gn_out  vss {cw} m={mult}
Cw_en_pd_b en_pd_b vss {cw} m={mult}
Cw_bp_b    bp_b    vss {cw} m={mult}
Cw_sbp     sbp     vss {cw} m={mult}
Cw_bp      bp      vss {cw} m={mult}
Cw_bn_b    bn_b    vss {cw} m={mult}
Cw_sbn     sbn     vss {cw} m={mult}
Cw_snm     snm     vss {cw} m={mult}
Cw_spn     spn     vss {cw} m={mult}
Cw_sno     sno     vss {cw} m={mult}
Cw_spq     spq     vss {cw} m={mult}
.ends predrv
