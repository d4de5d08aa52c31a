# Lane integration: notes

The lane's design failures, its swap log and the cost of the transistor lane are in
doc/design-notes.md, section "Lane integration". The received word's order (rx_(2i) from the odd
demux, rx_(2i+1) from the even demux, with the one div8 on ck_e) is explained in the header of
spice/parents/slice.sp and in that section.
