*-----------------------------------------------------------------------------------------------
* ser_mux2.sp    CMOS 2:1 serializer mux with half-cycle latch
*-----------------------------------------------------------------------------------------------
* y follows d0 while ck is high and the latched d1 while ck is low. d0 must hold from ck rising
* to ck falling and d1 at ck falling. The clock devices of both branches sit on the rails and the
* data devices next to m. With the data device on the rail side, the node inside the stack kept
* the last data's charge and the delay to y moved by 4 ps at ss with the data's history.
.subckt ser_mux2 d0 d1 ck ckb y vdd vss

* half-cycle latch on d1
Nlip  l1pa d1   vdd  vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; 1-fin inverter strength into l1b, 8.2 ps, settles well inside a half period
Nlcp  l1b  ckb  l1pa vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; matched to Nlip
Nlcn  l1b  ck   l1na vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; transparent while ck high
Nlin  l1na d1   vss  vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nlip
Nkp   l1   l1b  vdd  vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; drives branch B and the feedback at fo 2, 6.3 ps
Nkn   l1   l1b  vss  vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nkp
Nfp   l1fa l1   vdd  vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; half the input stack, so the input overwrites l1b
Nfcp  l1b  ck   l1fa vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; holds while ck low
Nfcn  l1b  ckb  l1fb vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; holds while ck low
Nfn   l1fb l1   vss  vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; as Nfp

* branch A, d0 while ck high
Nacp  mapa ckb  vdd  vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}   ; 4 p fins against 3 n: rise and fall 0.31 ps apart at ss (mux sweep)
Nap   m    d0   mapa vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}   ; as Nacp
Nan   m    d0   mana vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; 4 n fins put rise and fall 5.08 ps apart at ss (mux sweep)
Nacn  mana ck   vss  vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Nan

* branch B, latched d1 while ck low
Nbcp  mbpa ck   vdd  vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}   ; equal to branch A, one delay for both halves of the period
Nbp   m    l1   mbpa vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}   ; as Nbcp
Nbn   m    l1   mbna vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Nbcp
Nbcn  mbna ckb  vss  vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Nbcp

* output inverter
Nop   y    m    vdd  vdd pmos_lvt nfin=5 asej={5*afin} adej={5*afin} psej={5*pfin} pdej={5*pfin}   ; 5 p fins against 4 n: y rises in 13.6 ps and falls in 12.7 ps at ss (20-80 %, 2 fF)
Non   y    m    vss  vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}   ; fo 5 into boost_dly's input and wire

* wire loads
Cw_d0   d0   vss {0.15f*cfac*wlf}
Cw_d1   d1   vss {0.15f*cfac*wlf}
Cw_ck   ck   vss {0.15f*cfac*wlf}
Cw_ckb  ckb  vss {0.15f*cfac*wlf}
Cw_y    y    vss {0.15f*cfac*wlf}
Cw_l1pa l1pa vss {0.15f*cfac*wlf}
Cw_l1na l1na vss {0.15f*cfac*wlf}
Cw_l1b  l1b  vss {0.15f*cfac*wlf}
Cw_l1   l1   vss {0.15f*cfac*wlf}
Cw_l1fa l1fa vss {0.15f*cfac*wlf}
Cw_l1fb l1fb vss {0.15f*cfac*wlf}
Cw_mapa mapa vss {0.15f*cfac*wlf}
Cw_mana mana vss {0.15f*cfac*wlf}
Cw_mbpa mbpa vss {0.15f*cfac*wlf}
Cw_mbna mbna vss {0.15f*cfac*wlf}
Cw_m    m    vss {0.15f*cfac*wlf}
.ends ser_mux2
