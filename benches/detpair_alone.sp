coswake detpair_alone: detector pair alone, baseband step at a 30 mV gate amplitude
.include $ROOT/cells/cw_bias.sp

* matching network as on the board, inductors with a Q of 10 at the carrier
.param f_carrier = 433.92e6
.param l_series = 270n
.param l_choke = 680n
.param c_block = 10p
.param c_pad = 0.3p
.param q_inductor = 10
.param emf = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xbias vdd vss ibias vbn vbnc cw_bias

* 50 ohm port, carrier from 0.5 us with a 20 ns envelope edge
venv envelope 0 pwl(0 0 0.5u 0 0.52u 1 3u 1)
brf drive 0 v = {emf}*v(envelope)*sin(2*3.14159265358979*f_carrier*time)
vcal drive source dc 0 ac 1
rport source port 50
cblock port match {c_block}
lseries match series_r {l_series}
rseries series_r rf_in {2*3.14159265*f_carrier*l_series/q_inductor}
lchoke match choke_r {l_choke}
rchoke choke_r rf_bias {2*3.14159265*f_carrier*l_choke/q_inductor}
cpad rf_in vss {c_pad}

* pair under test
xdut vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair

.save v(rf_in) v(det_sig) v(det_rep)
.option reltol=1e-4

* The port amplitude is set from an AC run at the carrier, so that the signal gate
* swings by 30 mV at every corner.
.control
set num_threads=1
ac lin 1 433.92e6 433.92e6
let network = mag(v(rf_in))
let needed = 30e-3/network
alterparam emf = $&needed
reset
tran 10n 3u
let difference = v(det_sig) - v(det_rep)
meas tran before avg difference from=0.3u to=0.5u
meas tran after avg difference from=2.5u to=3u
meas tran gate_pp pp v(rf_in) from=2.5u to=3u
let step_mv = (after - before)*1e3
let gate_mv = gate_pp/2*1e3
print step_mv
print gate_mv
.endc
.end
