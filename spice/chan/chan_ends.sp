* chan_ends: what sits at each end of every interposer line (bench channel, not the slice's IP).
* chan_pad: the die pad and its ESD, 200 fF to ground (architecture, section Channel).
* chan_bump: the microbump, 15 pH and 0.05 ohm in series, 15 fF to ground on its interposer side.
* Every R takes rfac, every C cfac; the bump inductance is not scaled.
.subckt chan_pad p
Cpad p 0 {200f*cfac}      ; pad and ESD, 200 fF (architecture, section Channel)
.ends chan_pad

.subckt chan_bump die itp
Rbmp die mb {0.05*rfac}   ; microbump resistance, 0.05 ohm
Lbmp mb itp 15p           ; microbump inductance, 15 pH
Cbmp itp 0 {15f*cfac}     ; microbump capacitance, 15 fF, on the interposer side
.ends chan_bump
