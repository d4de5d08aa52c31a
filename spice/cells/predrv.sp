*-----------------------------------------------------------------------------------------------
* predrv.sp    Gating of one driver segment
*-----------------------------------------------------------------------------------------------
.subckt predrv d db en_pu en_pd bst gp_mid gn_mid gp_out gn_out vdd vss mult=1
.param cw={0.15f*cfac*wlf}

* static enables
Npenb  en_pd_b en_pd   vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; en_pd_b, DC in mission mode: minimum
Nnenb  en_pd_b en_pd   vss  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; as Npenb
Npbp1  bp_b    bst     vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; bp_b = NAND2(bst, en_pu), static: minimum
Npbp2  bp_b    en_pu   vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbp1  bp_b    bst     sbp  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbp2  sbp     en_pu   vss  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Npbp   bp      bp_b    vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; bp = bst and en_pu, static: minimum
Nnbp   bp      bp_b    vss  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Npbn1  bn_b    bst     vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; bn_b = NAND2(bst, en_pd), static: minimum
Npbn2  bn_b    en_pd   vdd  vdd pmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbn1  bn_b    bst     sbn  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum
Nnbn2  sbn     en_pd   vss  vss nmos_lvt nfin=1  asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin} m={mult}       ; static: minimum

* gp_mid = NAND2(d, en_pu) into Pmid
Npm1   gp_mid  d       vdd  vdd pmos_lvt nfin=5  asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}   ; one fin under the stack, so gp_mid adds 0.5 ps to y's lone-bit gap at ss
Npm2   gp_mid  en_pu   vdd  vdd pmos_lvt nfin=5  asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}   ; as Npm1
Nnm1   gp_mid  d       snm  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; stack of two into Pmid's 21 fins
Nnm2   snm     en_pu   vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nnm1

* gn_mid = NOR2(d, en_pd_b) into Nmid
Nnn1   gn_mid  d       vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; gn_mid adds 0.3 ps to y's lone-bit gap at ss
Nnn2   gn_mid  en_pd_b vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nnn1
Npn1   gn_mid  d       spn  vdd pmos_lvt nfin=8  asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}   ; stack of two into Nmid's 14 fins
Npn2   spn     en_pd_b vdd  vdd pmos_lvt nfin=8  asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}   ; as Npn1

* gp_out = NAND2(db, bp) into Pout
Npo1   gp_out  db      vdd  vdd pmos_lvt nfin=5  asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}   ; as Npm1, so the boost window matches the data edge
Npo2   gp_out  bp      vdd  vdd pmos_lvt nfin=5  asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin} m={mult}   ; as Npo1
Nno1   gp_out  db      sno  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nnm1
Nno2   sno     bp      vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nno1

* gn_out = NOR2(db, bn_b) into Nout
Nnq1   gn_out  db      vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nnn1, so the boost window matches the data edge
Nnq2   gn_out  bn_b    vss  vss nmos_lvt nfin=6  asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin} m={mult}   ; as Nnq1
Npq1   gn_out  db      spq  vdd pmos_lvt nfin=8  asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}   ; as Npn1
Npq2   spq     bn_b    vdd  vdd pmos_lvt nfin=8  asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin} m={mult}   ; as Npq1

* wire loads
Cw_d        d        vss {cw} m={mult}
Cw_db       db       vss {cw} m={mult}
Cw_en_pu    en_pu    vss {cw} m={mult}
Cw_en_pd    en_pd    vss {cw} m={mult}
Cw_bst      bst      vss {cw} m={mult}
Cw_gp_mid   gp_mid   vss {cw} m={mult}
Cw_gn_mid   gn_mid   vss {cw} m={mult}
Cw_gp_out   gp_out   vss {cw} m={mult}
Cw_gn_out   gn_out   vss {cw} m={mult}
Cw_en_pd_b  en_pd_b  vss {cw} m={mult}
Cw_bp_b     bp_b     vss {cw} m={mult}
Cw_sbp      sbp      vss {cw} m={mult}
Cw_bp       bp       vss {cw} m={mult}
Cw_bn_b     bn_b     vss {cw} m={mult}
Cw_sbn      sbn      vss {cw} m={mult}
Cw_snm      snm      vss {cw} m={mult}
Cw_spn      spn      vss {cw} m={mult}
Cw_sno      sno      vss {cw} m={mult}
Cw_spq      spq      vss {cw} m={mult}
.ends predrv
