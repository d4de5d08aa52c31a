* boost_dly: the driver's boost delay ("Dual use driver for high speed links transmitters in the
* future high energy physics experiments", section 3.3.1 Edge pre-emphasis: a chain of
* multiplexers giving one to four units), built as design review DR5 fixed it.
*   y  = d through a matched path: an always-on transmission gate, then the same two mux stages
*        as yb at a fixed select (input 0), then the same output taper.
*   yb = not d: the one fixed inverter, then s0 + 2*s1 non-inverting unit cells (buffers of two
*        3-fin inverters) picked by the two mux stages, then the taper. Every setting is inverted.
* The fixed inverter against the transmission gate is the first unit: yb trails y by
* 1 + s0 + 2*s1 units, and the boost window at the segment gates (predrv adds under 2 ps) lasts
* about 1 to 4 units. Boost bench (python3 benches/blocks/drv.py --corner C boost), ss (unit
* 8.5 ps): window 6.3/8.9 ps at setting 1 and 30.7/35.3 ps at setting 4 (pull-up/pull-down),
* 0.89 to 3.87 units, under 0.6 UI (46.9 ps); ff (unit 4.7 ps): 6.2/5.4 and 19.5/19.9 ps, 1.25 to
* 4.22 units. The ss and ff ends differ by about 0.35 unit, so settings 1 and 4 cannot both sit
* exactly on 1 and 4 units at every corner.
* Each output taper drives the d (or db) inputs of the 64 predrv (25 fins each, 1.1 fF), their
* wire loads and the drv spine: about 90 fF.
* Ports: d (in, rail CMOS data at 12.8 Gb/s); s0, s1 (in, static rail levels, bdly_0 and bdly_1);
*   y, yb (out, rail CMOS to the 64 predrv); vdd, vss (supply, vdd_tx).
* Sized from sizing/delay_inv_ss.csv (unit: 4 units under 0.6 UI = 46.9 ps at ss),
* sizing/delay_inv_tt.csv (taper) and the boost bench (python3 benches/blocks/drv.py boost).
.subckt boost_dly d s0 s1 y yb vdd vss
.param cw={0.15f*cfac*wlf}
* select complements (static)
Nps0  s0b s0 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nns0  s0b s0 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nps1  s1b s1 vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
Nns1  s1b s1 vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}   ; static select: minimum
* --- yb path: the fixed inverter (the first unit, against the y path's TG), then the s0 stage (U2)
*     and the s1 stage (U3 U4)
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
Npt3b t3b t2b vdd vdd pmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; taper
Nnt3b t3b t2b vss vss nmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; taper
Npt4b yb t3b vdd vdd pmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin} ; last stage: 90 fF load / 11 fF input = fanout 8.2 (delay_inv_tt.csv nfin=16 fo=8: 10.1 ps)
Nnt4b yb t3b vss vss nmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin} ; as Npt4b
* --- y path: always-on transmission gate for the fixed inverter, the same mux stages at select 0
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
Npt3y t3y t2y vdd vdd pmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; as Npt3b
Nnt3y t3y t2y vss vss nmos_lvt nfin=64 asej={64*afin} adej={64*afin} psej={64*pfin} pdej={64*pfin} ; as Npt3b
Npt4y y t3y vdd vdd pmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin}  ; as Npt4b
Nnt4y y t3y vss vss nmos_lvt nfin=128 asej={128*afin} adej={128*afin} psej={128*pfin} pdej={128*pfin}  ; as Npt4b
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
