*-----------------------------------------------------------------------------------------------
* junction.sp    Source and drain junction geometry a fin
*-----------------------------------------------------------------------------------------------
* Every hand-written device takes asej={nfin*afin} adej={nfin*afin} psej={nfin*pfin} pdej={nfin*pfin}.
* The kit's model cards leave the junction section empty, so a device without geometry has no
* junction capacitance at all.
.param afin=8.1e-16
.param pfin=27e-9
