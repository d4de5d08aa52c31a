* dqs_rx: the forwarded strobe's receiver, differential 6.4 GHz to rail CMOS. Two complementary
* self-biased differential amplifiers (after M. Bazes, "Two novel fully complementary self-biased
* CMOS differential amplifiers", IEEE Journal of Solid-State Circuits, 1991, section II) take the
* pair with inputs swapped: amplifier A's output oa rises with inp - inn, amplifier B's output ob
* with inn - inp. Each amplifier's bias node (b) is the output of its own input inverter pair and
* gates both tails, so no bias current or reference is needed and the common-mode range reaches
* both rails. Two inverters square oa and ob up; a weak cross-coupled pair between their outputs
* (na, nb) holds them complementary and pulls their crossings together, so y and yb cross at the
* instant inp crosses inn whatever the amplifiers' rise/fall asymmetry (duty cycle kept).
* Ports: inp inn (in, the strobe pair after 4 mm of interposer with open far ends: common mode
*   about vdd/2, 400 to 700 mV peak-to-peak differential), y (out, rail, high when inp > inn; drives
*   dly_line), yb (out, rail, complement of y; loaded only by its wire in strobe_path), vdd vss
*   (supply vdd_dqs).
* Sized by the named sweep `python3 benches/blocks/dly.py --rx-sweep` (sine pair at 6.4 GHz,
*   100 and 175 mV a side, common mode vdd/2 and +-50 mV, at tt, ss and ff; doc/notes/strobe.md)
*   and sizing/gmid_nmos_lvt_tt.csv, sizing/gmid_pmos_lvt_tt.csv, sizing/delay_inv_<p>.csv.
.subckt dqs_rx inp inn y yb vdd vss
* amplifier A: oa follows inp - inn
Nap1 ba inp tpa vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; input pmos, 2 fins: at |vgs| up to vdd/2 the pair is in moderate inversion, gm/ID 12.7 /V at 4.1 uA a fin (gmid_pmos_lvt_tt.csv, 0.35 V), gain enough for 100 mV a side: y rail to rail at ss (rx sweep)
Nap2 oa inn tpa vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; output-side input pmos, equal to Nap1
Nan1 ba inp tna vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; input nmos, 2 fins, equal fins to the pmos (gmid_nmos_lvt_tt.csv 0.35 V: 12.9 /V at 5.8 uA a fin): oa crosses vdd/2 near inp = inn (rx sweep: falling-minus-rising under 1.2 ps)
Nan2 oa inn tna vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; output-side input nmos, equal to Nan1
Natp tpa ba vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; self-biased tail, twice the pair so the pair keeps most of vdd: 31 ps inp to y at tt, 40 ps at ss (rx sweep)
Natn tna ba vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; self-biased tail, as Natp
* amplifier B: ob follows inn - inp (amplifier A with inputs swapped)
Nbp1 bb inn tpb vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nap1
Nbp2 ob inp tpb vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nap2
Nbn1 bb inn tnb vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nan1
Nbn2 ob inp tnb vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}      ; as Nan2
Nbtp tpb bb vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; as Natp
Nbtn tnb bb vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}      ; as Natn
* squaring inverters and the cross-coupled pair that holds na and nb complementary
Nsap na oa vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; squares oa; 2 fins drive the 3-fin output inverter and the keeper at fo about 2.5: delay_inv_tt.csv nfin=2 fo=2: 4.77 ps
Nsan na oa vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; pull-down, equal fins
Nsbp nb ob vdd vdd pmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; squares ob, equal to Nsap
Nsbn nb ob vss vss nmos_lvt nfin=2 asej={2*afin} adej={2*afin} psej={2*pfin} pdej={2*pfin}       ; pull-down, equal fins
Nkap na nb vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; keeper, one fin: half the squaring inverter, pulls the crossings of na and nb together without holding them (rx sweep)
Nkan na nb vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; keeper pull-down, one fin
Nkbp nb na vdd vdd pmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; keeper of nb, as Nkap
Nkbn nb na vss vss nmos_lvt nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}       ; keeper pull-down, one fin
* output inverters
Nyp y na vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}         ; drives dly_line's first cell (5 fins, 0.3 fF) and the wire: fo about 1.3, delay_inv_tt.csv nfin=3 fo=1: 3.42 ps
Nyn y na vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}         ; pull-down, equal fins
Nybp yb nb vdd vdd pmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; complement output, equal to Nyp so na and nb see one load
Nybn yb nb vss vss nmos_lvt nfin=3 asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}       ; pull-down, equal fins
* wire loads, one a net
Cw_inp inp vss {0.15f*cfac*wlf}
Cw_inn inn vss {0.15f*cfac*wlf}
Cw_y y vss {0.15f*cfac*wlf}
Cw_yb yb vss {0.15f*cfac*wlf}
Cw_ba ba vss {0.15f*cfac*wlf}
Cw_oa oa vss {0.15f*cfac*wlf}
Cw_tpa tpa vss {0.15f*cfac*wlf}
Cw_tna tna vss {0.15f*cfac*wlf}
Cw_bb bb vss {0.15f*cfac*wlf}
Cw_ob ob vss {0.15f*cfac*wlf}
Cw_tpb tpb vss {0.15f*cfac*wlf}
Cw_tnb tnb vss {0.15f*cfac*wlf}
Cw_na na vss {0.15f*cfac*wlf}
Cw_nb nb vss {0.15f*cfac*wlf}
.ends dqs_rx
