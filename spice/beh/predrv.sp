* predrv (behavioural): the behavioural stand-in used to close the lane before the transistor
* block (spice/cells/predrv.sp). Models one segment's gating, all four outputs after about the
* same delay (8 ps at tt, 7.7 to 8.5 ps by edge):
*   gp_mid = not(d and en_pu)            gn_mid = (not d) and en_pd
*   gp_out = not(db and bst and en_pu)   gn_out = (not db) and bst and en_pd
* so a boosting segment's outer pair conducts only inside the boost window after an edge, and a
* disabled half holds both its transistors off.
* How (switch level, no B-sources: 64 copies sit in the lane): each output's complement is a
* CMOS-like network of switches (S elements, threshold vdd/2, 10 mV hysteresis) into a 2 fF node,
* 5 kohm a path (series switches split it: 2.5 kohm each of two, 1.67 kohm each of three), so every
* path charges the node with about the same 10.7 ps time constant (7.4 ps to vdd/2); an output
* inverter of two 500 ohm switches (threshold vdd/2) drives the segment gate. Switch on and off
* resistances and the node capacitors take rfac and cfac. All current is drawn from vdd.
* Loads: 0.65 fF on d and db (15 fins at 0.043 fF a fin).
* Ports: d, db (in, rail CMOS data and inverted delayed data); en_pu, en_pd, bst (in, static rail
* levels); gp_mid, gn_mid, gp_out, gn_out (out, rail CMOS to drv_seg); vdd, vss (supply, vdd_tx).
.subckt predrv d db en_pu en_pd bst gp_mid gn_mid gp_out gn_out vdd vss mult=1
* Switches take no m=, so their models divide ron and roff by mult instead.
.param cn=2f cin=0.65f
.model s1h sw vt={vdd/2} vh=0.01 ron={5k*rfac/mult} roff={1e10/mult}      ; one switch of a path: on while v(ctl+) - v(ctl-) > vdd/2
.model s2h sw vt={vdd/2} vh=0.01 ron={2.5k*rfac/mult} roff={1e10/mult}    ; one of two switches in series
.model s3h sw vt={vdd/2} vh=0.01 ron={1.667k*rfac/mult} roff={1e10/mult}  ; one of three switches in series
.model so  sw vt={vdd/2} vh=0.01 ron={500*rfac/mult} roff={1e10/mult}     ; output inverter switch
* m1 = d and en_pu; gp_mid = not m1
S1a vdd x1 d vss s2h          ; up: d high ...
S1b x1 m1 en_pu vss s2h       ; ... and en_pu high
S1c m1 vss vdd d s1h          ; down: d low
S1d m1 vss vdd en_pu s1h      ; down: en_pu low
* m2 = d or not en_pd; gn_mid = not m2
S2a vdd m2 d vss s1h          ; up: d high
S2b vdd m2 vdd en_pd s1h      ; up: en_pd low
S2c m2 x2 vdd d s2h           ; down: d low ...
S2d x2 vss en_pd vss s2h      ; ... and en_pd high
* m3 = db and bst and en_pu; gp_out = not m3
S3a vdd x3 db vss s3h         ; up: db high ...
S3b x3 y3 bst vss s3h         ; ... and bst high ...
S3c y3 m3 en_pu vss s3h       ; ... and en_pu high
S3d m3 vss vdd db s1h         ; down: db low
S3e m3 vss vdd bst s1h        ; down: bst low
S3f m3 vss vdd en_pu s1h      ; down: en_pu low
* m4 = db or not bst or not en_pd; gn_out = not m4
S4a vdd m4 db vss s1h         ; up: db high
S4b vdd m4 vdd bst s1h        ; up: bst low
S4c vdd m4 vdd en_pd s1h      ; up: en_pd low
S4d m4 x4 vdd db s3h          ; down: db low ...
S4e x4 y4 bst vss s3h         ; ... and bst high ...
S4f y4 vss en_pd vss s3h      ; ... and en_pd high
* timing nodes: 2 fF each, about 10.7 ps through any 5 kohm path
Cn1 m1 vss {cn*cfac} m={mult}
Cn2 m2 vss {cn*cfac} m={mult}
Cn3 m3 vss {cn*cfac} m={mult}
Cn4 m4 vss {cn*cfac} m={mult}
* output inverters
So1u vdd gp_mid vdd m1 so     ; gp_mid high while m1 low
So1d gp_mid vss m1 vss so     ; gp_mid low while m1 high
So2u vdd gn_mid vdd m2 so
So2d gn_mid vss m2 vss so
So3u vdd gp_out vdd m3 so
So3d gp_out vss m3 vss so
So4u vdd gn_out vdd m4 so
So4d gn_out vss m4 vss so
Cin_d  d  vss {cin*cfac} m={mult} ; data input gate loads
Cin_db db vss {cin*cfac} m={mult}
Cw_d      d      vss {0.15f*cfac*wlf} m={mult}
Cw_db     db     vss {0.15f*cfac*wlf} m={mult}
Cw_en_pu  en_pu  vss {0.15f*cfac*wlf} m={mult}
Cw_en_pd  en_pd  vss {0.15f*cfac*wlf} m={mult}
Cw_bst    bst    vss {0.15f*cfac*wlf} m={mult}
Cw_gp_mid gp_mid vss {0.15f*cfac*wlf} m={mult}
Cw_gn_mid gn_mid vss {0.15f*cfac*wlf} m={mult}
Cw_gp_out gp_out vss {0.15f*cfac*wlf} m={mult}
Cw_gn_out gn_out vss {0.15f*cfac*wlf} m={mult}
Cw_m1 m1 vss {0.15f*cfac*wlf} m={mult}
Cw_m2 m2 vss {0.15f*cfac*wlf} m={mult}
Cw_m3 m3 vss {0.15f*cfac*wlf} m={mult}
Cw_m4 m4 vss {0.15f*cfac*wlf} m={mult}
Cw_x1 x1 vss {0.15f*cfac*wlf} m={mult}
Cw_x2 x2 vss {0.15f*cfac*wlf} m={mult}
Cw_x3 x3 vss {0.15f*cfac*wlf} m={mult}
Cw_y3 y3 vss {0.15f*cfac*wlf} m={mult}
Cw_x4 x4 vss {0.15f*cfac*wlf} m={mult}
Cw_y4 y4 vss {0.15f*cfac*wlf} m={mult}
.ends predrv
