coswake gain1_alone: first gain stage alone, DC differential gain and tail capacitance
.include $ROOT/cells/cw_bias.sp
.include $ROOT/cells/cw_detpair.sp
.include $ROOT/cells/cw_gain2.sp

.param offset = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xbias vdd vss ibias vbn vbnc cw_bias

* The detector pair is the source, so the inputs sit at the detectors' no-signal
* level with the followers' output impedance and filter capacitors. vtest stands in
* for the matching network's choke and moves the signal gate.
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
vtest rf_in rf_bias dc {offset}

* stage under test, loaded by gain2's input
xdut vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1
xload vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2

* AC current into the tail node, to read its capacitance
itail xdut.tail 0 dc 0 ac 1

.control
set num_threads=1
alterparam offset = 2m
reset
op
let difference = v(det_sig) - v(det_rep)
let output = v(g1p) - v(g1n)
set in_high = "$&difference"
set out_high = "$&output"
alterparam offset = -2m
reset
op
let gain_dc = ($out_high - (v(g1p) - v(g1n)))/($in_high - (v(det_sig) - v(det_rep)))
print gain_dc
alterparam offset = 0
reset
ac lin 1 1e6 1e6
let tail_pf = imag(1/v(xdut.tail))/(2*3.14159265358979*1e6)*1e12
print tail_pf
.endc
.end
