coswake gain2_alone: second gain stage alone, DC differential gain
.include $ROOT/cells/cw_bias.sp
.include $ROOT/cells/cw_detpair.sp
.include $ROOT/cells/cw_gain1.sp
.include $ROOT/cells/cw_comparator.sp

.param offset = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xbias vdd vss ibias vbn vbnc cw_bias

* The detector pair and gain1 are the source, so gain2's inputs sit at gain1's
* output level behind its loads. vtest moves the signal gate as in the rx bench.
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
vtest rf_in rf_bias dc {offset}
xgain1 vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1

* stage under test, loaded by the comparator's input
xdut vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2
xload vdd vss g2p g2n dout vbn cw_comparator

.control
set num_threads=1
alterparam offset = 1m
reset
op
let difference = v(g1p) - v(g1n)
let output = v(g2p) - v(g2n)
set in_high = "$&difference"
set out_high = "$&output"
alterparam offset = -1m
reset
op
let gain_dc = ($out_high - (v(g2p) - v(g2n)))/($in_high - (v(g1p) - v(g1n)))
print gain_dc
.endc
.end
