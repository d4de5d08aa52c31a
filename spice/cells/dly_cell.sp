* dly_cell: one section of the strobe delay line. Two inverters in series (y in phase with a), each
* output node carrying two switched loads. A load is an ideal capacitor {0.38f*cfac} from the
* node to a private net m, and an nmos switch from m to vss whose gate is one control bit: ctl
* high grounds m and the node sees the capacitor; ctl low leaves m floating behind the switch, and
* the node sees the capacitor only in series with m's own small capacitance. The switch sits at the
* vss end, so it conducts with vgs = vdd on both edges of the node: the load is the same for a
* rising and a falling edge (a switch on the node side passes only vdd - vt upwards and loads the
* rising edge four times as much as the falling one: doc/notes/strobe.md).
* Loads alternate between the two nodes (ctl_0 on x, ctl_1 on y, ctl_2 on x, ctl_3 on y): x falls when y rises, so the
* pull-down of one inverter and the pull-up of the other share every pair of codes and the rising
* and falling delays of the cell stay equal, which keeps the duty cycle (DR1, DR10).
* Two loads a node, not more: with four a node (16 cells of 8) the nodes no longer settled in half a
* period at ss and the line stretched the duty cycle by up to 11 ps (doc/notes/strobe.md).
* Ports: a (in, rail strobe), y (out, rail strobe, in phase with a), ctl_0..ctl_3 (in, static rail
*   levels, thermometer: a load is on while its bit is high), vdd vss (supply vdd_dqs).
* Sized by the named sweep `python3 benches/blocks/dly.py --line-sweep` (the whole line at codes 0
*   and 127, at tt, ss and ff; doc/notes/strobe.md), the dly bench itself (every code), and
*   sizing/delay_inv_<p>.csv.
.subckt dly_cell a y ctl_0 ctl_1 ctl_2 ctl_3 vdd vss
* the two inverters: p:n = 3:2 fins
Nip1 x a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; 3 fins against 2 on the nmos, as every inverter of the path, so equal stages cancel their edge asymmetry in pairs (line sweep)
Nin1 x a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; 2 fins: with the 0.38 fF unit a load adds about 1.5 ps at tt, 2.4 at ss, 0.9 at ff (dly bench); delay_inv_tt.csv nfin=2 fo=4: 6.69 ps
Nip2 y x vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}        ; second inverter equal to the first, so x and y carry equal loads and equal edges
Nin2 y x vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}        ; as Nin1
* switched loads: capacitor from the node to m, nmos switch from m to vss (gate = control bit)
Cl0 x m0 {0.38f*cfac}                            ; unit load 0.38 fF: range above 94 ps at ff with margin (0.33 fF gave 97.8 ps at ff, dly bench) and steps under 4 ps at ss
Ns0 m0 ctl_0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; one fin: on resistance about 7 kohm, 2.7 ps with the unit load, inside the node's edge; its drain adds only m's small capacitance when off
Cl1 y m1 {0.38f*cfac}                            ; unit load on y (second code of the pair)
Ns1 m1 ctl_1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; switch as Ns0
Cl2 x m2 {0.38f*cfac}                            ; unit load on x
Ns2 m2 ctl_2 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; switch as Ns0
Cl3 y m3 {0.38f*cfac}                            ; unit load on y
Ns3 m3 ctl_3 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}    ; switch as Ns0
* wire loads, one a net
Cw_a a vss {0.15f*cfac*wlf}
Cw_y y vss {0.15f*cfac*wlf}
Cw_x x vss {0.15f*cfac*wlf}
Cb_x x vss {0.12f*cfac*wlf}                     ; balance: the net y carries this cell's wire and the next cell's input wire. Without it the line's fall was 4.85 ps behind its rise at tt; 0.10 fF left 3.04 ps at ss_cold, 0.15 fF overshot to -1.90 ps at ss (dly bench, codes 0 and 127), so 0.12
Cw_ctl_0 ctl_0 vss {0.15f*cfac*wlf}
Cw_ctl_1 ctl_1 vss {0.15f*cfac*wlf}
Cw_ctl_2 ctl_2 vss {0.15f*cfac*wlf}
Cw_ctl_3 ctl_3 vss {0.15f*cfac*wlf}
Cw_m0 m0 vss {0.15f*cfac*wlf}
Cw_m1 m1 vss {0.15f*cfac*wlf}
Cw_m2 m2 vss {0.15f*cfac*wlf}
Cw_m3 m3 vss {0.15f*cfac*wlf}
.ends dly_cell
