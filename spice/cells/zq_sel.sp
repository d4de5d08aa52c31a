*-----------------------------------------------------------------------------------------------
* zq_sel.sp    Replica node onto the comparator input
*-----------------------------------------------------------------------------------------------
.subckt zq_sel cal_en sel_pd sel_mid zq zq_int vmid cmp_in vdd vss
.param cw={0.15f*cfac*wlf}

* inverted selects
Nip1 cal_b cal_en vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; static levels: minimum throughout the decode
Nin1 cal_b cal_en vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nip2 mid_b0 sel_mid vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nin2 mid_b0 sel_mid vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nip3 pd_b0 sel_pd vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nin3 pd_b0 sel_pd vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}

* vmid selected: cal_en and sel_mid
Nmp1 smid_b cal_en vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nmp2 smid_b sel_mid vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nmn1 smid_b cal_en mx1 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nmn2 mx1 sel_mid vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nmip smid smid_b vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nmin smid smid_b vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}

* zq_int selected: cal_en and sel_pd, not sel_mid
Nbp1 sint_b cal_en vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbp2 sint_b sel_pd vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbp3 sint_b mid_b0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbn1 sint_b cal_en bx1 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbn2 bx1 sel_pd bx2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbn3 bx2 mid_b0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbip sint sint_b vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nbin sint sint_b vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}

* zq selected: cal_en, not sel_pd, not sel_mid
Nap1 szq_b cal_en vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nap2 szq_b pd_b0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nap3 szq_b mid_b0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nan1 szq_b cal_en ax1 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nan2 ax1 pd_b0 ax2 vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nan3 ax2 mid_b0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Naip szq szq_b vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}
Nain szq szq_b vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}

* transmission gates onto cmp_in; they carry only the comparator's gate charge
Ntzn zq szq cmp_in vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}         ; both halves at |vgs| near vdd/2 at the 0.35 V node: R x Cdec well inside one 40 ns step
Ntzp zq szq_b cmp_in vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}       ; as Ntzn
Ntbn zq_int sint cmp_in vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; as Ntzn
Ntbp zq_int sint_b cmp_in vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}  ; as Ntzn
Ntmn vmid smid cmp_in vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; as Ntzn
Ntmp vmid smid_b cmp_in vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}    ; as Ntzn

* the comparator's kickback moved the bare cmp_in by 35 mV (2-fin gates, no decap), so it is held here
Cdec cmp_in vss {0.1p*cfac}                                                                           ; matches vref_dac's decap on inn, so both inputs take the kickback alike

* cmp_in held low in mission mode, so the idle comparator's inputs do not float
Nhold cmp_in cal_b vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; static: minimum

* wire loads
Cw_cal_en  cal_en  vss {cw}
Cw_sel_pd  sel_pd  vss {cw}
Cw_sel_mid sel_mid vss {cw}
Cw_zq      zq      vss {cw}
Cw_zq_int  zq_int  vss {cw}
Cw_vmid    vmid    vss {cw}
Cw_cmp_in  cmp_in  vss {cw}
Cw_cal_b   cal_b   vss {cw}
Cw_mid_b0  mid_b0  vss {cw}
Cw_pd_b0   pd_b0   vss {cw}
Cw_smid_b  smid_b  vss {cw}
Cw_smid    smid    vss {cw}
Cw_mx1     mx1     vss {cw}
Cw_sint_b  sint_b  vss {cw}
Cw_sint    sint    vss {cw}
Cw_bx1     bx1     vss {cw}
Cw_bx2     bx2     vss {cw}
Cw_szq_b   szq_b   vss {cw}
Cw_szq     szq     vss {cw}
Cw_ax1     ax1     vss {cw}
Cw_ax2     ax2     vss {cw}
.ends zq_sel
