* ser_mux2: CMOS 2:1 serializer mux of the ser8 tree. y = d0 while ck is high, y = d1 while ck is
* low; d1 passes a half-cycle latch (transparent while ck high, holding while ck low), so both
* inputs may change together inside the low phase of ck and y does not glitch: d0 must be steady
* from ck rising to ck falling, d1 must be steady at ck falling. Used at 1.6, 3.2 and 6.4 GHz.
* Ports: d0 d1 (in, rail CMOS from ser2 or the level below), ck ckb (in, rail clock and its
*   complement from clk_buf), y (out, rail CMOS), vdd vss (supply, vdd_tx).
* Structure: clocked (C2MOS) inverters: latch input d1 -> l1b (on while ck high), keeper inverter
*   l1b -> l1 and clocked feedback l1 -> l1b (on while ck low); mux branches d0 -> m (ck high) and
*   l1 -> m (ck low) into one node m; output inverter m -> y.
* Sized from sizing/delay_inv_ss.csv, sizing/gmid_nmos_lvt_ss.csv and gmid_pmos_lvt_ss.csv (gate
*   about 0.051 fF a fin at ss: gm/(2 pi ft) at vgs = vdd) and the named sweep
*   `python3 benches/blocks/ser.py --mux-sweep --corner ss` (6.4 GHz, 2 fF load: clock edge to y
*   and the 20-80 % transition of y; doc/notes/ser.md).
* Figures: mux sweep at ss, 3-fin branches: clock to y 21.9 ps (19.7 to 24.2), y 20-80 % 14.5 ps,
*   no bit error in 60; ser bench at tt: ser_t_m_ps 16.0 (benches/blocks/ser.py --corner tt).
.subckt ser_mux2 d0 d1 ck ckb y vdd vss
* half-cycle latch on d1
Nlip l1pa d1 vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; latch input, 2-fin stack = a 1-fin inverter into l1b (about 0.4 fF): delay_inv_ss.csv nfin=1 fo=2: 8.2 ps, far inside the 78 ps setup window at 6.4 GHz
Nlcp l1b ckb l1pa vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; clock device of the stack, same fins as its data device
Nlcn l1b ck l1na vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; clock device of the stack, on while ck high
Nlin l1na d1 vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; latch input pull-down, as Nlip
Nkp l1 l1b vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; keeper inverter, drives branch B (3+3 fins) and the feedback: fo about 2, delay_inv_ss.csv nfin=2 fo=2: 6.3 ps
Nkn l1 l1b vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; keeper inverter pull-down
Nfp l1fa l1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; feedback: 1 fin, weaker than the 2-fin input stack so the input overwrites l1b without a fight
Nfcp l1b ck l1fa vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}     ; feedback clock device, on while ck low
Nfcn l1b ckb l1fb vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; feedback clock device, on while ck low
Nfn l1fb l1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}      ; feedback pull-down
* mux branches into m
Nap mapa d0 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch A (d0) stack into m (output inverter 4+4 fins, two branches, wire: about 0.8 fF at ss); mux sweep at ss: 3 fins 21.9 ps clock to y, 2 fins 25.4 ps, 4 fins 20.1 ps: 3 keeps the clock load at 9 fins a pin
Nacp m ckb mapa vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch A clock device, on while ck high
Nacn m ck mana vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; branch A clock device, on while ck high
Nan mana d0 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch A pull-down
Nbp mbpa l1 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch B (latched d1) stack, equal to branch A so both halves of the output bit have one delay
Nbcp m ck mbpa vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; branch B clock device, on while ck low
Nbcn m ckb mbna vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch B clock device, on while ck low
Nbn mbna l1 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}      ; branch B pull-down
* output
Nop y m vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; output inverter: 2 fF driver input + 0.17 fF wire at ss over its 0.42 fF gate is fo 5: delay_inv_ss.csv nfin=4 fo=4: 7.9 ps, tr 11.8 ps (0.15 UI)
Non y m vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}          ; output inverter pull-down, equal fins (the table's inverter)
* wire loads, one a net
Cw_d0 d0 vss {0.15f*cfac*wlf}
Cw_d1 d1 vss {0.15f*cfac*wlf}
Cw_ck ck vss {0.15f*cfac*wlf}
Cw_ckb ckb vss {0.15f*cfac*wlf}
Cw_y y vss {0.15f*cfac*wlf}
Cw_l1pa l1pa vss {0.15f*cfac*wlf}
Cw_l1na l1na vss {0.15f*cfac*wlf}
Cw_l1b l1b vss {0.15f*cfac*wlf}
Cw_l1 l1 vss {0.15f*cfac*wlf}
Cw_l1fa l1fa vss {0.15f*cfac*wlf}
Cw_l1fb l1fb vss {0.15f*cfac*wlf}
Cw_mapa mapa vss {0.15f*cfac*wlf}
Cw_mana mana vss {0.15f*cfac*wlf}
Cw_mbpa mbpa vss {0.15f*cfac*wlf}
Cw_mbna mbna vss {0.15f*cfac*wlf}
Cw_m m vss {0.15f*cfac*wlf}
.ends ser_mux2
