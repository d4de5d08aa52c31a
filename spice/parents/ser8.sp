* ser8: 8:1 transmit serializer tree, 1.6 Gb/s x 8 to 12.8 Gb/s. In each 625 ps y carries
* q_0, q_1, ..., q_7, each for one UI (78.125 ps). Four ser_mux2 at 1.6 GHz (pairs q_0/q_4,
* q_2/q_6, q_1/q_5, q_3/q_7), two at 3.2 GHz (even and odd streams), one at 6.4 GHz. Each bench
* clock enters through its own clk_buf. A mux gives d0 while its clock is high and d1 (latched)
* while it is low; each level's inputs change inside the low phase of its clock.
* Ports: q_0..q_7 (in, rail CMOS from ser2, steady for 625 ps), ck1g6 ck3g2 ck6g4 (in, rail bench
*   clocks at 1.6, 3.2 and 6.4 GHz, 50 % duty), y (out, rail CMOS 12.8 Gb/s to the driver),
*   vdd vss (supply, vdd_tx).
* Clock phases, with t6 a rising edge of ck6g4 (50 % crossings), tm = ser_mux2 clock-to-y delay:
*   ck3g2 rises at t6 - 39.06 ps - tm (its outputs change in the middle of ck6g4's low phase),
*   ck1g6 rises at t6 - 117.19 ps - 2 tm, and q_k changes in the middle of ck1g6's low phase,
*   i.e. 156.25 ps after ck1g6 falls (plus the clk_buf delay). The bit q_0 then leaves y at
*   t6 + (clk_buf + mux delay): ser_tck_ps of benches/blocks/ser.py. ambl/txclk.py writes
*   these sources for the benches and the lane.
* Routes (planned, 0.2 fF/um x cfac x wlf): the 6.4 GHz clock runs 10 um from its clk_buf to
*   the last mux, on each of its two phases (2 fF each). Each net this parent adds also carries
*   the local wire load 0.15 fF x cfac x wlf.
.subckt ser8 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 ck1g6 ck3g2 ck6g4 y vdd vss
* clock buffers, one a bench clock
Xcb1 ck1g6 c1 c1b vdd vss clk_buf        ; drives four ser_mux2 clock pins a phase
Xcb2 ck3g2 c2 c2b vdd vss clk_buf        ; drives two ser_mux2 clock pins a phase
Xcb3 ck6g4 c3 c3b vdd vss clk_buf        ; drives one ser_mux2 clock pin a phase through the 10 um route
* 1.6 GHz level: y = first input while c1 high, second while c1 low
Xm1a q_0 q_4 c1 c1b s04 vdd vss ser_mux2
Xm1b q_2 q_6 c1 c1b s26 vdd vss ser_mux2
Xm1c q_1 q_5 c1 c1b s15 vdd vss ser_mux2
Xm1d q_3 q_7 c1 c1b s37 vdd vss ser_mux2
* 3.2 GHz level: even stream e = q_0 q_2 q_4 q_6, odd stream o = q_1 q_3 q_5 q_7
Xm2e s04 s26 c2 c2b e vdd vss ser_mux2
Xm2o s15 s37 c2 c2b o vdd vss ser_mux2
* 6.4 GHz level: y = e while c3 high, o while c3 low
Xm3 e o c3 c3b y vdd vss ser_mux2
* planned route of the 6.4 GHz clock, 10 um a phase
Cr_c3 c3 vss {2f*cfac*wlf}
Cr_c3b c3b vss {2f*cfac*wlf}
* wire loads of the nets this parent adds, one a net
Cw_c1 c1 vss {0.15f*cfac*wlf}
Cw_c1b c1b vss {0.15f*cfac*wlf}
Cw_c2 c2 vss {0.15f*cfac*wlf}
Cw_c2b c2b vss {0.15f*cfac*wlf}
Cw_c3 c3 vss {0.15f*cfac*wlf}
Cw_c3b c3b vss {0.15f*cfac*wlf}
Cw_s04 s04 vss {0.15f*cfac*wlf}
Cw_s26 s26 vss {0.15f*cfac*wlf}
Cw_s15 s15 vss {0.15f*cfac*wlf}
Cw_s37 s37 vss {0.15f*cfac*wlf}
Cw_e e vss {0.15f*cfac*wlf}
Cw_o o vss {0.15f*cfac*wlf}
.ends ser8
