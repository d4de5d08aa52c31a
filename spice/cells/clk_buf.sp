* clk_buf: the buffer that takes one bench clock into the slice (ser8 tree: ck1g6, ck3g2, ck6g4).
* y follows a (two inverters), yb is its complement (an always-on transmission gate, matched
* to the first inverter's delay, then one inverter). Skew of y against yb at vdd/2 (clkbuf sweep):
* at most 0.7 ps at tt, 0.7 ps at ss, 0.8 ps at ff; a to y 10.6 to 11.6 ps at tt, 13.4 to 15.3 ps
* at ss, 8.8 to 9.3 ps at ff (four ser_mux2, or one ser_mux2 and the route).
* Ports: a (in, rail-to-rail bench clock), y (out, in phase with a), yb (out, complement),
*   vdd vss (supply, vdd_tx). Load: up to 3.1 fF on each of y and yb at ss (four ser_mux2 clock
*   pins of 9 fins each, 0.64 fF a pin with its wire; or one pin plus the 10 um 6.4 GHz route).
* Sized from sizing/delay_inv_ss.csv and the named sweep `python3 benches/blocks/ser.py
*   --clkbuf-sweep` (skew of y against yb and a-to-y delay into four ser_mux2, or one ser_mux2 and
*   the 2 fF route, at tt, ss and ff; doc/notes/ser.md). A weak cross-coupled pair (1 fin) on
*   y/yb was tried in a first sweep and left out: it did not reduce the skew (-1.0 against -0.7 ps
*   at ss) and slowed both outputs by about 0.5 ps.
.subckt clk_buf a y yb vdd vss
* true path: two inverters
Nip x1 a vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}         ; first inverter into the 8-fin output stage (0.83 fF + wire): fo 2.3, delay_inv_ss.csv nfin=4 fo=2: 5.5 ps
Nin x1 a vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}         ; first inverter pull-down, equal fins
Nyp y x1 vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}         ; output inverter: 3.1 fF over its 0.83 fF gate is fo 3.7, delay_inv_ss.csv nfin=8 fo=4: 7.6 ps, tr 11.3 ps
Nyn y x1 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}         ; output pull-down, equal fins
* complement path: transmission gate (always on) in place of the first inverter, then one inverter
Ntn a vdd x2 vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pass nmos, gate at vdd; 2 fins: skew 0.55/-0.71 ps at tt into four muxes, against 1.96/0.74 ps with 3 fins and -3.47/-4.89 ps with 1 fin (clkbuf sweep)
Ntp a vss x2 vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}         ; pass pmos, gate at vss; with Ntn passes both halves of the swing
Nybp yb x2 vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}       ; output inverter of the complement, equal to Nyp/Nyn so both outputs see one load and one delay
Nybn yb x2 vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}       ; output pull-down, equal fins
* wire loads, one a net
Cw_a a vss {0.15f*cfac*wlf}
Cw_y y vss {0.15f*cfac*wlf}
Cw_yb yb vss {0.15f*cfac*wlf}
Cw_x1 x1 vss {0.15f*cfac*wlf}
Cw_x2 x2 vss {0.15f*cfac*wlf}
.ends clk_buf
