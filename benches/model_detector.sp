coswake model_detector: detector pair on its board with its trim DAC, loaded by gain1, for the model's detector law

.param emf = 0
.param code = 32

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u

* static trim code, trim5 is the MSB
vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* 50 ohm port, one carrier burst with 20 ns envelope edges
venv envelope 0 pwl(0 0 0.2u 0 0.22u 1 1u 1 1.02u 0 1.6u 0)
brf drive 0 v = {emf}*v(envelope)*sin(2*3.14159265358979*f_carrier*time)
vcal drive source dc 0 ac 1
rport source port 50
.include $ROOT/benches/board.sp

* cells as in the top level up to gain1
* The trim DAC stays, because its current through Rf and Rg sets the gate level and so
* the headroom of the output at -10 dBm (without it the step there reads 11% low).
xbias vdd vss ibias vbn vbnc cw_bias
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 rf_bias rep_gate vbn cw_trimdac
xgain1 vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1

* estimated wire loads
cwire_rf_in rf_in vss 10f
cwire_rf_bias rf_bias vss 15f
cwire_rep_gate rep_gate vss 15f
cwire_g1p g1p vss 6f
cwire_g1n g1n vss 6f
cwire_vbn vbn vss 20f
cwire_vbnc vbnc vss 20f

.save v(rf_in) v(det_sig) v(det_rep) v(envelope)
.option reltol=1e-4

.control
set num_threads=1
ac lin 1 433.92e6 433.92e6
print mag(v(rf_in))
tran 10n 1.6u
.endc
.end
