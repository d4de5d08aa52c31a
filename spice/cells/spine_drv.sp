* spine_drv: the strobe path's spine driver (on vdd_dqs, shared by the 16 slices). Four inverters of
* one p:n ratio (3:2, as the delay line) and one fan-out (about 5): y in phase with a. Equal stages
* in pairs make the rising and falling delays equal at every corner (a rising output goes through
* the pull-downs of stages 1 and 3 and the pull-ups of 2 and 4, a falling one the other way), and
* the last stage is wide enough that the spine's own RC, which is linear, sets most of its edge.
* Load on y: the spine route (80 fF x cfac x wlf and 100 ohm x rfac in four RC sections), the 15
*   other slices' 20 um branches (4 fF x cfac x wlf each) and strb_buf inputs, and this slice's
*   branch and strb_buf: about 155 fF at tt (strobe_path).
* Ports: a (in, rail strobe from dly_line), y (out, rail strobe onto the spine), vdd vss (supply
*   vdd_dqs).
* Sized from sizing/delay_inv_<p>.csv and the named sweep `python3 benches/blocks/dly.py
*   --spine-sweep` (falling-minus-rising delay from a to ck_e/ck_o through the spine and strb_buf
*   at tt, ss and ff; doc/notes/strobe.md).
.subckt spine_drv a y vdd vss
Nd1p d1 a vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; first stage, 5 fins (0.3 fF): the line's last node sees the load of one more cell; delay_inv_tt.csv nfin=3 fo=4: 6.36 ps
Nd1n d1 a vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; pull-down, p:n 3:2 as the delay line
Nd2p d2 d1 vdd vdd pmos_lvt nfin=15 asej={15*afin} adej={15*afin} psej={15*pfin} pdej={15*pfin}     ; 25 fins: fo 5 from the first stage; delay_inv_tt.csv nfin=16 fo=4: 5.86 ps
Nd2n d2 d1 vss vss nmos_lvt nfin=10 asej={10*afin} adej={10*afin} psej={10*pfin} pdej={10*pfin}     ; pull-down, 3:2
Nd3p d3 d2 vdd vdd pmos_lvt nfin=60 asej={60*afin} adej={60*afin} psej={60*pfin} pdej={60*pfin}     ; 100 fins: fo 4, equal to stage 2 so their edge asymmetries cancel (spine sweep)
Nd3n d3 d2 vss vss nmos_lvt nfin=40 asej={40*afin} adej={40*afin} psej={40*pfin} pdej={40*pfin}     ; pull-down, 3:2
Nd4p y d3 vdd vdd pmos_lvt nfin=240 asej={240*afin} adej={240*afin} psej={240*pfin} pdej={240*pfin}     ; output stage, 400 fins (24 fF): spine 155 fF is fo 6.5 behind 100 ohm; falling-minus-rising a to spine 0.05 ps at tt, 0.44 at ss, -0.26 at ff (spine sweep), against +4.1 ps at tt with 160 fins and fo 16
Nd4n y d3 vss vss nmos_lvt nfin=160 asej={160*afin} adej={160*afin} psej={160*pfin} pdej={160*pfin}     ; pull-down, 3:2
* wire loads, one a net
Cw_a a vss {0.15f*cfac*wlf}
Cw_y y vss {0.15f*cfac*wlf}
Cw_d1 d1 vss {0.15f*cfac*wlf}
Cw_d2 d2 vss {0.15f*cfac*wlf}
Cw_d3 d3 vss {0.15f*cfac*wlf}
.ends spine_drv
