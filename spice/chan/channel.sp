* channel: the lane bench's interposer channel. Include this file once; it includes the rest.
* Subcircuits (ground is node 0 inside):
*   chan_dq tx rx agg_a agg_b   DQ victim between two aggressors, pads and bumps at both ends,
*                               aggressors' far ends open (pad and bump included)
*   chan_dqs txp txn rxp rxn    strobe pair, pads and bumps at both ends
*   trace_alone a b             the victim's 4 mm trace alone (loss row)
* Needs .param rfac and cfac (the corner's header). Element values: ambl/channel.py.
.include chan_ends.sp
.include chan_sections.sp
.include trace_alone.sp
.include chan_dq.sp
.include chan_dqs.sp
