* slice: one AMBL DQ slice, write direction (parent; transistor-level wiring of the leaf cells).
* Transmit (slice_tx): clk800 and clk1600 each pass a clk_buf into ser2 (16:8 at 1.6 GHz), then
*   ser8 (8:1 tree, its bench clocks through its own clk_buf) -> drv (boost_dly, 64 predrv,
*   64 drv_seg) onto pad. The driver's supply passes a 0 V meter (Vmdrv) so that a bench can read
*   the driver's share of vdd_tx.
* Receive (slice_rx): the slice's strobe branch (strb, from the shared spine) -> strb_buf -> ck_e,
*   ck_o; sampler_e on ck_e and sampler_o on ck_o compare dq with vref from vref_dac; one div8 on
*   ck_e (reset rn) makes rck; demux8_e (on ck_e) and demux8_o (on ck_o) shift the decisions in
*   and both load on rck (DR1, DR9).
*   The block runs of benches/lane.py instance each half alone: slice_tx for the transmit path,
*   slice_rx as strb_buf's load in the strobe path.
* Calibration (slice top level): zq_replica on vdd_tx takes the driver's own enables and puts zq,
*   zq_int or vmid onto cmp_in; a sampler on vdd_rx compares cmp_in with vref (the vref_dac of
*   slice_rx) on clk800 through zq_ckgate, so its clock is held low unless cal_en. Its decision
*   cmp goes to the logic's two-flop synchroniser. With cal_en low the replica draws only leakage.
* Received word (rx_k = word bit k, bit 0 first on the line): rx_(2i) = demux8_o q_i and
*   rx_(2i+1) = demux8_e q_i; q_0 is the oldest bit of a demux. div8's rck rises three dffr
*   delays after ck_e, before ck_o's next rising edge one UI later (div8: the load falls between
*   the even shift and the odd shift; benches/lane.py prints the lag as rck_lag_ps), so at the
*   load the even demux holds the samples of ck_e edges up to two UI back and
*   the odd demux those of ck_o edges up to three UI back: in time, each odd sample comes one UI
*   before an even one, and the 16 loaded bits are contiguous in the order o_0 e_0 o_1 e_1 ...
*   o_7 e_7. The word is taken in that order, so ck_o samples the word's even bits and ck_e
*   its odd bits. (Taken the other way round, as e_0 o_0 e_1 o_1 ..., every pair of the word is
*   swapped: doc/notes/lane.md.)
* The strobe path (dqs_rx, dly_line, spine; vdd_dqs) is outside the slice: strb is the spine.
* Ports: d16_0..d16_15 (in, word, bit 0 = d16_0 first on the line); clk800 clk1600 ck1g6 ck3g2
*   ck6g4 (in, rail bench clocks, phases of ambl/txclk.py); pu_en_k pd_en_k bst_en_k bdly_0 bdly_1
*   (in, static driver codes, thermometer); pad (inout, the driver's bump node, to the channel);
*   dq (in, the far pad, from the channel); strb (in, rail strobe from the spine);
*   vref_code_0..vref_code_5 (in, static); cko_trim_0..cko_trim_5 (in, static, binary: strb_buf's
*   ck_o trim, 32 nominal, higher is a later ck_o); rn (in, rail, low resets div8);
*   rck (out, word clock);
*   rx_0..rx_15 (out, the received word on rck); cal_en sel_pd sel_mid (in, static, from zq_cal);
*   zq (inout, the bump to the off-slice RZQ); cmp (out, the comparator's decision); vdd_tx
*   (clk_buf x 2, ser2, ser8, drv, zq_replica), vdd_rx (strb_buf, samplers, vref_dac, div8,
*   demux8, the comparator and its clock gate), vss. slice_rx also brings out ck_e, ck_o and vref.
* Planned route (architecture, "Corners, mismatch, wire loads"; 0.2 fF/um x cfac x wlf): the
*   slice's strobe branch, 20 um from the spine to strb_buf. The pad route (20 um) and the 6.4 GHz
*   clock route are in drv and ser8. Every net this parent adds carries 0.15 fF x cfac x wlf.
* ---------------------------------------------------------------------------------------------
* transmit half (vdd_tx)
* ---------------------------------------------------------------------------------------------
.subckt slice_tx d16_0 d16_1 d16_2 d16_3 d16_4 d16_5 d16_6 d16_7 d16_8 d16_9 d16_10 d16_11 d16_12
+ d16_13 d16_14 d16_15 clk800 clk1600 ck1g6 ck3g2 ck6g4 pu_en_0 pu_en_1 pu_en_2 pu_en_3 pu_en_4
+ pu_en_5 pu_en_6 pu_en_7 pu_en_8 pu_en_9 pu_en_10 pu_en_11 pu_en_12 pu_en_13 pu_en_14 pu_en_15
+ pu_en_16 pu_en_17 pu_en_18 pu_en_19 pu_en_20 pu_en_21 pu_en_22 pu_en_23 pu_en_24 pu_en_25 pu_en_26
+ pu_en_27 pu_en_28 pu_en_29 pu_en_30 pu_en_31 pu_en_32 pu_en_33 pu_en_34 pu_en_35 pu_en_36 pu_en_37
+ pu_en_38 pu_en_39 pu_en_40 pu_en_41 pu_en_42 pu_en_43 pu_en_44 pu_en_45 pu_en_46 pu_en_47 pu_en_48
+ pu_en_49 pu_en_50 pu_en_51 pu_en_52 pu_en_53 pu_en_54 pu_en_55 pu_en_56 pu_en_57 pu_en_58 pu_en_59
+ pu_en_60 pu_en_61 pu_en_62 pu_en_63 pd_en_0 pd_en_1 pd_en_2 pd_en_3 pd_en_4 pd_en_5 pd_en_6
+ pd_en_7 pd_en_8 pd_en_9 pd_en_10 pd_en_11 pd_en_12 pd_en_13 pd_en_14 pd_en_15 pd_en_16 pd_en_17
+ pd_en_18 pd_en_19 pd_en_20 pd_en_21 pd_en_22 pd_en_23 pd_en_24 pd_en_25 pd_en_26 pd_en_27 pd_en_28
+ pd_en_29 pd_en_30 pd_en_31 pd_en_32 pd_en_33 pd_en_34 pd_en_35 pd_en_36 pd_en_37 pd_en_38 pd_en_39
+ pd_en_40 pd_en_41 pd_en_42 pd_en_43 pd_en_44 pd_en_45 pd_en_46 pd_en_47 pd_en_48 pd_en_49 pd_en_50
+ pd_en_51 pd_en_52 pd_en_53 pd_en_54 pd_en_55 pd_en_56 pd_en_57 pd_en_58 pd_en_59 pd_en_60 pd_en_61
+ pd_en_62 pd_en_63 bst_en_0 bst_en_1 bst_en_2 bst_en_3 bst_en_4 bst_en_5 bst_en_6 bst_en_7 bst_en_8
+ bst_en_9 bst_en_10 bst_en_11 bst_en_12 bst_en_13 bst_en_14 bst_en_15 bst_en_16 bst_en_17 bst_en_18
+ bst_en_19 bst_en_20 bst_en_21 bst_en_22 bst_en_23 bst_en_24 bst_en_25 bst_en_26 bst_en_27
+ bst_en_28 bst_en_29 bst_en_30 bst_en_31 bst_en_32 bst_en_33 bst_en_34 bst_en_35 bst_en_36
+ bst_en_37 bst_en_38 bst_en_39 bst_en_40 bst_en_41 bst_en_42 bst_en_43 bst_en_44 bst_en_45
+ bst_en_46 bst_en_47 bst_en_48 bst_en_49 bst_en_50 bst_en_51 bst_en_52 bst_en_53 bst_en_54
+ bst_en_55 bst_en_56 bst_en_57 bst_en_58 bst_en_59 bst_en_60 bst_en_61 bst_en_62 bst_en_63 bdly_0
+ bdly_1 pad vdd_tx vss
.param cw={0.15f*cfac*wlf}
* word clocks of ser2
Xcb800 clk800 c800 c800b vdd_tx vss clk_buf
Xcb1600 clk1600 c1600 c1600b vdd_tx vss clk_buf
* serializer
Xser2 d16_0 d16_1 d16_2 d16_3 d16_4 d16_5 d16_6 d16_7 d16_8 d16_9 d16_10 d16_11 d16_12 d16_13 d16_14
+ d16_15 c800 c1600 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 vdd_tx vss ser2
Xser8 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 ck1g6 ck3g2 ck6g4 ser vdd_tx vss ser8
* driver, on its own meter
Vmdrv vdd_tx vdd_drv 0
Xdrv ser pu_en_0 pu_en_1 pu_en_2 pu_en_3 pu_en_4 pu_en_5 pu_en_6 pu_en_7 pu_en_8 pu_en_9 pu_en_10
+ pu_en_11 pu_en_12 pu_en_13 pu_en_14 pu_en_15 pu_en_16 pu_en_17 pu_en_18 pu_en_19 pu_en_20 pu_en_21
+ pu_en_22 pu_en_23 pu_en_24 pu_en_25 pu_en_26 pu_en_27 pu_en_28 pu_en_29 pu_en_30 pu_en_31 pu_en_32
+ pu_en_33 pu_en_34 pu_en_35 pu_en_36 pu_en_37 pu_en_38 pu_en_39 pu_en_40 pu_en_41 pu_en_42 pu_en_43
+ pu_en_44 pu_en_45 pu_en_46 pu_en_47 pu_en_48 pu_en_49 pu_en_50 pu_en_51 pu_en_52 pu_en_53 pu_en_54
+ pu_en_55 pu_en_56 pu_en_57 pu_en_58 pu_en_59 pu_en_60 pu_en_61 pu_en_62 pu_en_63 pd_en_0 pd_en_1
+ pd_en_2 pd_en_3 pd_en_4 pd_en_5 pd_en_6 pd_en_7 pd_en_8 pd_en_9 pd_en_10 pd_en_11 pd_en_12
+ pd_en_13 pd_en_14 pd_en_15 pd_en_16 pd_en_17 pd_en_18 pd_en_19 pd_en_20 pd_en_21 pd_en_22 pd_en_23
+ pd_en_24 pd_en_25 pd_en_26 pd_en_27 pd_en_28 pd_en_29 pd_en_30 pd_en_31 pd_en_32 pd_en_33 pd_en_34
+ pd_en_35 pd_en_36 pd_en_37 pd_en_38 pd_en_39 pd_en_40 pd_en_41 pd_en_42 pd_en_43 pd_en_44 pd_en_45
+ pd_en_46 pd_en_47 pd_en_48 pd_en_49 pd_en_50 pd_en_51 pd_en_52 pd_en_53 pd_en_54 pd_en_55 pd_en_56
+ pd_en_57 pd_en_58 pd_en_59 pd_en_60 pd_en_61 pd_en_62 pd_en_63 bst_en_0 bst_en_1 bst_en_2 bst_en_3
+ bst_en_4 bst_en_5 bst_en_6 bst_en_7 bst_en_8 bst_en_9 bst_en_10 bst_en_11 bst_en_12 bst_en_13
+ bst_en_14 bst_en_15 bst_en_16 bst_en_17 bst_en_18 bst_en_19 bst_en_20 bst_en_21 bst_en_22
+ bst_en_23 bst_en_24 bst_en_25 bst_en_26 bst_en_27 bst_en_28 bst_en_29 bst_en_30 bst_en_31
+ bst_en_32 bst_en_33 bst_en_34 bst_en_35 bst_en_36 bst_en_37 bst_en_38 bst_en_39 bst_en_40
+ bst_en_41 bst_en_42 bst_en_43 bst_en_44 bst_en_45 bst_en_46 bst_en_47 bst_en_48 bst_en_49
+ bst_en_50 bst_en_51 bst_en_52 bst_en_53 bst_en_54 bst_en_55 bst_en_56 bst_en_57 bst_en_58
+ bst_en_59 bst_en_60 bst_en_61 bst_en_62 bst_en_63 bdly_0 bdly_1 pad vdd_drv vss drv
* wire loads of the nets this half adds, one a net
Cw_c800 c800 vss {cw}
Cw_c800b c800b vss {cw}
Cw_c1600 c1600 vss {cw}
Cw_c1600b c1600b vss {cw}
Cw_q_0 q_0 vss {cw}
Cw_q_1 q_1 vss {cw}
Cw_q_2 q_2 vss {cw}
Cw_q_3 q_3 vss {cw}
Cw_q_4 q_4 vss {cw}
Cw_q_5 q_5 vss {cw}
Cw_q_6 q_6 vss {cw}
Cw_q_7 q_7 vss {cw}
Cw_ser ser vss {cw}
.ends slice_tx
* ---------------------------------------------------------------------------------------------
* receive half (vdd_rx)
* ---------------------------------------------------------------------------------------------
.subckt slice_rx dq strb vref_code_0 vref_code_1 vref_code_2 vref_code_3 vref_code_4 vref_code_5
+ cko_trim_0 cko_trim_1 cko_trim_2 cko_trim_3 cko_trim_4 cko_trim_5
+ rn rck rx_0 rx_1 rx_2 rx_3 rx_4
+ rx_5 rx_6 rx_7 rx_8 rx_9 rx_10 rx_11 rx_12 rx_13 rx_14 rx_15 ck_e ck_o vref vdd_rx vss
.param cw={0.15f*cfac*wlf}
Xsb strb cko_trim_0 cko_trim_1 cko_trim_2 cko_trim_3 cko_trim_4 cko_trim_5 ck_e ck_o vdd_rx vss
+ strb_buf
Xse dq vref ck_e vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx se seb vdd_rx vss sampler
Xso dq vref ck_o vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx so sob vdd_rx vss sampler
Xvr vref_code_0 vref_code_1 vref_code_2 vref_code_3 vref_code_4 vref_code_5 vref vdd_rx vss vref_dac
Xdiv ck_e rn rck vdd_rx vss div8
Xde se ck_e rck rx_1 rx_3 rx_5 rx_7 rx_9 rx_11 rx_13 rx_15 vdd_rx vss demux8
Xdo so ck_o rck rx_0 rx_2 rx_4 rx_6 rx_8 rx_10 rx_12 rx_14 vdd_rx vss demux8
* planned route: the slice's strobe branch, 20 um
Cr_strb strb vss {0.2f*20*cfac*wlf}
* wire loads of the nets this half adds, one a net
Cw_ck_e ck_e vss {cw}
Cw_ck_o ck_o vss {cw}
Cw_vref vref vss {cw}
Cw_se se vss {cw}
Cw_seb seb vss {cw}
Cw_so so vss {cw}
Cw_sob sob vss {cw}
.ends slice_rx
* ---------------------------------------------------------------------------------------------
* the slice
* ---------------------------------------------------------------------------------------------
.subckt slice d16_0 d16_1 d16_2 d16_3 d16_4 d16_5 d16_6 d16_7 d16_8 d16_9 d16_10 d16_11 d16_12
+ d16_13 d16_14 d16_15 clk800 clk1600 ck1g6 ck3g2 ck6g4 pu_en_0 pu_en_1 pu_en_2 pu_en_3 pu_en_4
+ pu_en_5 pu_en_6 pu_en_7 pu_en_8 pu_en_9 pu_en_10 pu_en_11 pu_en_12 pu_en_13 pu_en_14 pu_en_15
+ pu_en_16 pu_en_17 pu_en_18 pu_en_19 pu_en_20 pu_en_21 pu_en_22 pu_en_23 pu_en_24 pu_en_25 pu_en_26
+ pu_en_27 pu_en_28 pu_en_29 pu_en_30 pu_en_31 pu_en_32 pu_en_33 pu_en_34 pu_en_35 pu_en_36 pu_en_37
+ pu_en_38 pu_en_39 pu_en_40 pu_en_41 pu_en_42 pu_en_43 pu_en_44 pu_en_45 pu_en_46 pu_en_47 pu_en_48
+ pu_en_49 pu_en_50 pu_en_51 pu_en_52 pu_en_53 pu_en_54 pu_en_55 pu_en_56 pu_en_57 pu_en_58 pu_en_59
+ pu_en_60 pu_en_61 pu_en_62 pu_en_63 pd_en_0 pd_en_1 pd_en_2 pd_en_3 pd_en_4 pd_en_5 pd_en_6
+ pd_en_7 pd_en_8 pd_en_9 pd_en_10 pd_en_11 pd_en_12 pd_en_13 pd_en_14 pd_en_15 pd_en_16 pd_en_17
+ pd_en_18 pd_en_19 pd_en_20 pd_en_21 pd_en_22 pd_en_23 pd_en_24 pd_en_25 pd_en_26 pd_en_27 pd_en_28
+ pd_en_29 pd_en_30 pd_en_31 pd_en_32 pd_en_33 pd_en_34 pd_en_35 pd_en_36 pd_en_37 pd_en_38 pd_en_39
+ pd_en_40 pd_en_41 pd_en_42 pd_en_43 pd_en_44 pd_en_45 pd_en_46 pd_en_47 pd_en_48 pd_en_49 pd_en_50
+ pd_en_51 pd_en_52 pd_en_53 pd_en_54 pd_en_55 pd_en_56 pd_en_57 pd_en_58 pd_en_59 pd_en_60 pd_en_61
+ pd_en_62 pd_en_63 bst_en_0 bst_en_1 bst_en_2 bst_en_3 bst_en_4 bst_en_5 bst_en_6 bst_en_7 bst_en_8
+ bst_en_9 bst_en_10 bst_en_11 bst_en_12 bst_en_13 bst_en_14 bst_en_15 bst_en_16 bst_en_17 bst_en_18
+ bst_en_19 bst_en_20 bst_en_21 bst_en_22 bst_en_23 bst_en_24 bst_en_25 bst_en_26 bst_en_27
+ bst_en_28 bst_en_29 bst_en_30 bst_en_31 bst_en_32 bst_en_33 bst_en_34 bst_en_35 bst_en_36
+ bst_en_37 bst_en_38 bst_en_39 bst_en_40 bst_en_41 bst_en_42 bst_en_43 bst_en_44 bst_en_45
+ bst_en_46 bst_en_47 bst_en_48 bst_en_49 bst_en_50 bst_en_51 bst_en_52 bst_en_53 bst_en_54
+ bst_en_55 bst_en_56 bst_en_57 bst_en_58 bst_en_59 bst_en_60 bst_en_61 bst_en_62 bst_en_63 bdly_0
+ bdly_1 pad dq strb vref_code_0 vref_code_1 vref_code_2 vref_code_3 vref_code_4 vref_code_5
+ cko_trim_0 cko_trim_1 cko_trim_2 cko_trim_3 cko_trim_4 cko_trim_5
+ rn rck rx_0 rx_1 rx_2 rx_3 rx_4
+ rx_5 rx_6 rx_7 rx_8 rx_9 rx_10 rx_11 rx_12 rx_13 rx_14 rx_15 cal_en sel_pd sel_mid zq cmp vdd_tx
+ vdd_rx vss
Xtx d16_0 d16_1 d16_2 d16_3 d16_4 d16_5 d16_6 d16_7 d16_8 d16_9 d16_10 d16_11 d16_12 d16_13 d16_14
+ d16_15 clk800 clk1600 ck1g6 ck3g2 ck6g4 pu_en_0 pu_en_1 pu_en_2 pu_en_3 pu_en_4 pu_en_5 pu_en_6
+ pu_en_7 pu_en_8 pu_en_9 pu_en_10 pu_en_11 pu_en_12 pu_en_13 pu_en_14 pu_en_15 pu_en_16 pu_en_17
+ pu_en_18 pu_en_19 pu_en_20 pu_en_21 pu_en_22 pu_en_23 pu_en_24 pu_en_25 pu_en_26 pu_en_27 pu_en_28
+ pu_en_29 pu_en_30 pu_en_31 pu_en_32 pu_en_33 pu_en_34 pu_en_35 pu_en_36 pu_en_37 pu_en_38 pu_en_39
+ pu_en_40 pu_en_41 pu_en_42 pu_en_43 pu_en_44 pu_en_45 pu_en_46 pu_en_47 pu_en_48 pu_en_49 pu_en_50
+ pu_en_51 pu_en_52 pu_en_53 pu_en_54 pu_en_55 pu_en_56 pu_en_57 pu_en_58 pu_en_59 pu_en_60 pu_en_61
+ pu_en_62 pu_en_63 pd_en_0 pd_en_1 pd_en_2 pd_en_3 pd_en_4 pd_en_5 pd_en_6 pd_en_7 pd_en_8 pd_en_9
+ pd_en_10 pd_en_11 pd_en_12 pd_en_13 pd_en_14 pd_en_15 pd_en_16 pd_en_17 pd_en_18 pd_en_19 pd_en_20
+ pd_en_21 pd_en_22 pd_en_23 pd_en_24 pd_en_25 pd_en_26 pd_en_27 pd_en_28 pd_en_29 pd_en_30 pd_en_31
+ pd_en_32 pd_en_33 pd_en_34 pd_en_35 pd_en_36 pd_en_37 pd_en_38 pd_en_39 pd_en_40 pd_en_41 pd_en_42
+ pd_en_43 pd_en_44 pd_en_45 pd_en_46 pd_en_47 pd_en_48 pd_en_49 pd_en_50 pd_en_51 pd_en_52 pd_en_53
+ pd_en_54 pd_en_55 pd_en_56 pd_en_57 pd_en_58 pd_en_59 pd_en_60 pd_en_61 pd_en_62 pd_en_63 bst_en_0
+ bst_en_1 bst_en_2 bst_en_3 bst_en_4 bst_en_5 bst_en_6 bst_en_7 bst_en_8 bst_en_9 bst_en_10
+ bst_en_11 bst_en_12 bst_en_13 bst_en_14 bst_en_15 bst_en_16 bst_en_17 bst_en_18 bst_en_19
+ bst_en_20 bst_en_21 bst_en_22 bst_en_23 bst_en_24 bst_en_25 bst_en_26 bst_en_27 bst_en_28
+ bst_en_29 bst_en_30 bst_en_31 bst_en_32 bst_en_33 bst_en_34 bst_en_35 bst_en_36 bst_en_37
+ bst_en_38 bst_en_39 bst_en_40 bst_en_41 bst_en_42 bst_en_43 bst_en_44 bst_en_45 bst_en_46
+ bst_en_47 bst_en_48 bst_en_49 bst_en_50 bst_en_51 bst_en_52 bst_en_53 bst_en_54 bst_en_55
+ bst_en_56 bst_en_57 bst_en_58 bst_en_59 bst_en_60 bst_en_61 bst_en_62 bst_en_63 bdly_0 bdly_1 pad
+ vdd_tx vss slice_tx
Xrx dq strb vref_code_0 vref_code_1 vref_code_2 vref_code_3 vref_code_4 vref_code_5 cko_trim_0
+ cko_trim_1 cko_trim_2 cko_trim_3 cko_trim_4 cko_trim_5
+ rn rck rx_0 rx_1 rx_2 rx_3 rx_4 rx_5 rx_6
+ rx_7 rx_8 rx_9 rx_10 rx_11 rx_12 rx_13 rx_14 rx_15 ck_e ck_o vref vdd_rx vss slice_rx
* ---------------------------------------------------------------------------------------------
* calibration
* ---------------------------------------------------------------------------------------------
* replica on the driver's supply and enables
Xzq pu_en_0 pu_en_1 pu_en_2 pu_en_3 pu_en_4 pu_en_5 pu_en_6 pu_en_7 pu_en_8 pu_en_9 pu_en_10
+ pu_en_11 pu_en_12 pu_en_13 pu_en_14 pu_en_15 pu_en_16 pu_en_17 pu_en_18 pu_en_19 pu_en_20 pu_en_21
+ pu_en_22 pu_en_23 pu_en_24 pu_en_25 pu_en_26 pu_en_27 pu_en_28 pu_en_29 pu_en_30 pu_en_31 pu_en_32
+ pu_en_33 pu_en_34 pu_en_35 pu_en_36 pu_en_37 pu_en_38 pu_en_39 pu_en_40 pu_en_41 pu_en_42 pu_en_43
+ pu_en_44 pu_en_45 pu_en_46 pu_en_47 pu_en_48 pu_en_49 pu_en_50 pu_en_51 pu_en_52 pu_en_53 pu_en_54
+ pu_en_55 pu_en_56 pu_en_57 pu_en_58 pu_en_59 pu_en_60 pu_en_61 pu_en_62 pu_en_63 pd_en_0 pd_en_1
+ pd_en_2 pd_en_3 pd_en_4 pd_en_5 pd_en_6 pd_en_7 pd_en_8 pd_en_9 pd_en_10 pd_en_11 pd_en_12
+ pd_en_13 pd_en_14 pd_en_15 pd_en_16 pd_en_17 pd_en_18 pd_en_19 pd_en_20 pd_en_21 pd_en_22 pd_en_23
+ pd_en_24 pd_en_25 pd_en_26 pd_en_27 pd_en_28 pd_en_29 pd_en_30 pd_en_31 pd_en_32 pd_en_33 pd_en_34
+ pd_en_35 pd_en_36 pd_en_37 pd_en_38 pd_en_39 pd_en_40 pd_en_41 pd_en_42 pd_en_43 pd_en_44 pd_en_45
+ pd_en_46 pd_en_47 pd_en_48 pd_en_49 pd_en_50 pd_en_51 pd_en_52 pd_en_53 pd_en_54 pd_en_55 pd_en_56
+ pd_en_57 pd_en_58 pd_en_59 pd_en_60 pd_en_61 pd_en_62 pd_en_63 cal_en sel_pd sel_mid zq cmp_in
+ vdd_tx vss zq_replica
* comparator on clk800, clock held low unless cal_en
Xckc clk800 cal_en ck_cal vdd_rx vss zq_ckgate
Xcmp cmp_in vref ck_cal vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx cmp cmpb vdd_rx vss sampler
* wire loads of the nets the calibration adds
Cw_cmp_in cmp_in vss {0.15f*cfac*wlf}
Cw_ck_cal ck_cal vss {0.15f*cfac*wlf}
Cw_cmp cmp vss {0.15f*cfac*wlf}
Cw_cmpb cmpb vss {0.15f*cfac*wlf}
.ends slice
