*-----------------------------------------------------------------------------------------------
* junction.sp    Source and drain junction geometry a fin
*-----------------------------------------------------------------------------------------------
* Every hand-written device takes asej={nfin*afin} adej={nfin*afin} psej={nfin*pfin} pdej={nfin*pfin}.
* The kit's model cards leave the junction section empty, so a device without geometry has no
* junction capacitance at all.
* ASAP7 Design Rule Manual, 3.3 FIN and 3.4 GATE Design Rules: fin pitch 27 nm, 25 to 34 nm of diffusion
* beside a gate, so a fin's drain is 27 nm x 30 nm and its junction edge the fin pitch (the gate edge is none).
.param afin=8.1e-16
.param pfin=27e-9
