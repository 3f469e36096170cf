coswake bias_alone: bias cell alone, its current into one gain stage's tail
.include $ROOT/cells/cw_detpair.sp
.include $ROOT/cells/cw_gain2.sp
.include $ROOT/cells/cw_comparator.sp

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xdut vdd vss ibias vbn vbnc cw_bias

* The detector pair holds the stage's inputs at its no-signal level, the lowest
* common mode that a tail of this topology sees in the receiver.
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
vtest rf_in rf_bias dc 0

* The stage has a supply source of its own, so the current drawn from it is the
* tail current. The comparator loads its outputs.
vstage stage_vdd 0 {vdd}
xstage stage_vdd vss det_sig det_rep g2p g2n vbn vbnc cw_gain2
xcomp vdd vss g2p g2n dout vbn cw_comparator

.control
set num_threads=1
op
let tail_ua = -i(vstage)*1e6
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
print tail_ua
print vbn_v
print vbnc_v
.endc
.end
