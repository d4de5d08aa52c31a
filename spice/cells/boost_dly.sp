*-----------------------------------------------------------------------------------------------
* boost_dly.sp    Boost delay of the driver's edge pre-emphasis
*-----------------------------------------------------------------------------------------------
* After "Dual use driver for high speed links transmitters in the future high energy physics
* experiments", section 3.3.1 Edge pre-emphasis (a chain of multiplexers giving one to four units).
* y is d through a transmission gate and the same two mux stages as yb at select 0. yb is d
* inverted and delayed by s0 + 2 s1 unit cells, so yb trails y by 1 + s0 + 2 s1 units.
* The last stages are not symmetric on purpose. y has six inversions and yb seven, so a stronger
* p device in y's last stage and in yb's t3b stage each speed the edge that follows a rising d.
* With equal fins a lone one at y came out 5.3 ps narrower than a lone zero at ss.
.subckt boost_dly d s0 s1 y yb vdd vss
.param cw={0.15f*cfac*wlf}

* select complements
Nps0  s0b s0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nns0  s0b s0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nps1  s1b s1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nns1  s1b s1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum

* yb path: fixed inverter, s0 stage, s1 stage
Npf   a1 d vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}     ; the fixed inverter, against the TG the first unit: with junctions p4/n3 gave 0.45 unit at setting 1 at ss (0.78 at ff); p3/n2 gives 0.89 at ss, 1.25 at ff (boost bench)
Nnf   a1 d vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}     ; as Npf
Npu2a u2 a1 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; unit cell U2: delay_inv_ss.csv nfin=3 fo=1: 5.0 ps, two with tap load about 8.5 ps at ss (tt 6.1 ps, boost bench), 4 units under 46.9 ps (0.6 UI) at ss
Nnu2a u2 a1 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Npu2b a2 u2 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Nnu2b a2 u2 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Nnb00 a1 s0b m0b vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; mux s0, input 0 (no extra unit): TG of 2+2 fins, about 2 kohm into the 6-fin I0 gate
Npb00 a1 s0 m0b vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; as Nnb00
Nnb01 a2 s0 m0b vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; mux s0, input 1 (one extra unit): as Nnb00
Npb01 a2 s0b m0b vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nnb00
Npi0b b0 m0b vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; mux restoring inverter: delay_inv_tt.csv nfin=3 fo=1: 3.8 ps
Nni0b b0 m0b vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Npi0b
Npu3a u3 b0 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; unit cell U3, as U2
Nnu3a u3 b0 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Npu3b b1 u3 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Nnu3b b1 u3 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Npu4a u4 b1 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; unit cell U4, as U2
Nnu4a u4 b1 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Npu4b b2 u4 vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Nnu4b b2 u4 vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}    ; as Npu2a
Nnb10 b0 s1b m1b vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; mux s1, input 0 (no extra unit): as Nnb00
Npb10 b0 s1 m1b vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; as Nnb00
Nnb11 b2 s1 m1b vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}    ; mux s1, input 1 (two extra units): as Nnb00
Npb11 b2 s1b m1b vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nnb00
Npi1b c_b m1b vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}  ; mux restoring inverter, as Npi0b
Nni1b c_b m1b vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}  ; as Npi0b
Npt1b t1b c_b vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}  ; taper 3-8-24-64-128, about 2.7 a stage: delay_inv_tt.csv nfin=8 fo=2..4: 4.3 to 6.3 ps a stage
Nnt1b t1b c_b vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}  ; as Npt1b
Npt2b t2b t1b vdd vdd pmos_lvt nfin=24 asej={24*afin} adej={24*afin} psej={24*pfin} pdej={24*pfin} ; taper
Nnt2b t2b t1b vss vss nmos_lvt nfin=24 asej={24*afin} adej={24*afin} psej={24*pfin} pdej={24*pfin} ; taper
Npt3b t3b t2b vdd vdd pmos_lvt nfin=77 asej={77*afin} adej={77*afin} psej={77*pfin} pdej={77*pfin} ; 77 p fins against 51 n: lone one and lone zero at yb within 1 ps at ss (boost bench)
Nnt3b t3b t2b vss vss nmos_lvt nfin=51 asej={51*afin} adej={51*afin} psej={51*pfin} pdej={51*pfin} ; as Npt3b, 128 fins in all as in t3y
Npt4b yb t3b vdd vdd pmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin} ; 90 fF load / 11 fF input = fanout 8.2 (delay_inv_tt.csv nfin=16 fo=8: 10.1 ps)
Nnt4b yb t3b vss vss nmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin} ; as Npt4b

* y path: transmission gate and mux stages at select 0
Nntf  d vdd e0 vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}     ; always-on TG in place of the fixed inverter (non-inverting, about its delay into the mux load)
Nptf  d vss e0 vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}     ; as Nntf
Nny00 e0 vdd m0y vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; mux at fixed select 0, input 0: as Nnb00
Npy00 e0 vss m0y vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nnb00
Nny01 e0 vss m0y vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; mux input 1, held off, tied to input 0: same diffusion load as Nnb01
Npy01 e0 vdd m0y vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nny01
Npi0y f0 m0y vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Npi0b
Nni0y f0 m0y vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}   ; as Npi0b
Nny10 f0 vdd m1y vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nny00
Npy10 f0 vss m1y vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nny00
Nny11 f0 vss m1y vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nny01
Npy11 f0 vdd m1y vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}   ; as Nny01
Npi1y c_y m1y vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}  ; as Npi1b
Nni1y c_y m1y vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}  ; as Npi1b
Npt1y t1y c_y vdd vdd pmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}  ; as Npt1b
Nnt1y t1y c_y vss vss nmos_lvt nfin=8 asej={8*afin} adej={8*afin} psej={8*pfin} pdej={8*pfin}  ; as Npt1b
Npt2y t2y t1y vdd vdd pmos_lvt nfin=24 asej={24*afin} adej={24*afin} psej={24*pfin} pdej={24*pfin} ; as Npt2b
Nnt2y t2y t1y vss vss nmos_lvt nfin=24 asej={24*afin} adej={24*afin} psej={24*pfin} pdej={24*pfin} ; as Npt2b
Npt3y t3y t2y vdd vdd pmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; taper
Nnt3y t3y t2y vss vss nmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; taper
Npt4y y t3y vdd vdd pmos_lvt nfin=142 asej={142*afin} adej={142*afin} psej={142*pfin} pdej={142*pfin}  ; 142 p fins against 114 n: lone one and lone zero at y within 0.3 ps at ss (boost bench)
Nnt4y y t3y vss vss nmos_lvt nfin=114 asej={114*afin} adej={114*afin} psej={114*pfin} pdej={114*pfin}  ; as Npt4y, 256 fins in all as in yb's last stage

* wire loads
Cw_d   d   vss {cw}
Cw_s0  s0  vss {cw}
Cw_s1  s1  vss {cw}
Cw_y   y   vss {cw}
Cw_yb  yb  vss {cw}
Cw_s0b s0b vss {cw}
Cw_s1b s1b vss {cw}
Cw_a1  a1  vss {cw}
Cw_u2  u2  vss {cw}
Cw_a2  a2  vss {cw}
Cw_m0b m0b vss {cw}
Cw_b0  b0  vss {cw}
Cw_u3  u3  vss {cw}
Cw_b1  b1  vss {cw}
Cw_u4  u4  vss {cw}
Cw_b2  b2  vss {cw}
Cw_m1b m1b vss {cw}
Cw_c_b c_b vss {cw}
Cw_t1b t1b vss {cw}
Cw_t2b t2b vss {cw}
Cw_t3b t3b vss {cw}
Cw_e0  e0  vss {cw}
Cw_m0y m0y vss {cw}
Cw_f0  f0  vss {cw}
Cw_m1y m1y vss {cw}
Cw_c_y c_y vss {cw}
Cw_t1y t1y vss {cw}
Cw_t2y t2y vss {cw}
Cw_t3y t3y vss {cw}
.ends boost_dly
