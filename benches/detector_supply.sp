* coswake up to gain2 on its board, with the detector pair on a supply of its own
* The cells are placed as in the top level, with its wire loads, so that a bench can
* move the detector pair's supply pin (node detector_supply) alone. Keep the cells
* and loads in step with cells/coswake.sp.

.param code = 32
.param shift = 0
.param ac_cm = 0

* supplies and bias
vdd vdd 0 {vdd}
vdet detector_supply 0 dc {vdd + shift} ac {ac_cm}
vss vss 0 0
ibias vdd ibias 1u

* static trim code, trim5 is the MSB
vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* matching network, port terminated
.include board.sp
rport port 0 50

* receiver up to gain2
xbias vdd vss ibias vbn vbnc cw_bias
xdet detector_supply vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 rf_bias rep_gate vbn cw_trimdac
xgain1 vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1
xgain2 vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2

* estimated wire loads
cwire_rf_in rf_in vss 10f
cwire_rf_bias rf_bias vss 15f
cwire_rep_gate rep_gate vss 15f
cwire_g1p g1p vss 6f
cwire_g1n g1n vss 6f
cwire_g2p g2p vss 6f
cwire_g2n g2n vss 6f
cwire_vbn vbn vss 20f
cwire_vbnc vbnc vss 20f
