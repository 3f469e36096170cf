coswake cmrr: first-stage CMRR with both detector gates driven
* The detectors stay in place as gain1's source impedance, and gain2 loads it.
* Both gates are driven from the no-signal gate level (rf_bias at the middle
* code) plus a shift that sets the detectors' output common mode.

.param code = 32
.param vgate = {vdd}
.param shift = 0
.param ac_sig = 0
.param ac_rep = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* the receiver up to gain2, as in the top level
xbias vdd vss ibias vbn vbnc cw_bias
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 rf_bias rep_gate vbn cw_trimdac
xgain1 vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1
xgain2 vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2
cwire_det_sig det_sig vss 8f
cwire_det_rep det_rep vss 8f
cwire_g1p g1p vss 6f
cwire_g1n g1n vss 6f
cwire_vbn vbn vss 20f
cwire_vbnc vbnc vss 20f

* gate drive
vsig rf_in 0 dc {vgate + shift} ac {ac_sig}
vrep rep_gate 0 dc {vgate + shift} ac {ac_rep}

* Five common-mode points from 50 mV below the no-signal detector level to
* 300 mV above it (or vdd - 0.15 V), each driven in common mode and
* differentially at 1 Hz and 1 MHz. coswake.post cmrr solves the phasor files.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gate = v(rf_bias)
alterparam vgate = $&gate
reset
op
let mid = (v(det_sig) + v(det_rep))/2
let high = mid + 0.3
if high > v(vdd) - 0.15
  let high = v(vdd) - 0.15
end
set level = "$&mid"
set top = "$&high"
alterparam shift = 0.1
reset
op
let slope = ((v(det_sig) + v(det_rep))/2 - $level)/0.1
set follower = "$&slope"
foreach index 0 1 2 3 4
  let target = $level - 0.05 + $index*($top - $level + 0.05)/4
  let gate_shift = (target - $level)/$follower
  alterparam shift = $&gate_shift
  alterparam ac_sig = 1
  alterparam ac_rep = 1
  reset
  op
  let gm1 = @m.xgain1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm2 = @m.xgain1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let rd1 = (v(vdd) - v(g1n))/@m.xgain1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let rd2 = (v(vdd) - v(g1p))/@m.xgain1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let ro_cascode = 1/@m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gds]
  let ro_sink = 1/(@m.xgain1.xm4.msky130_fd_pr__nfet_01v8[gds] + @m.xgain1.xm5.msky130_fd_pr__nfet_01v8[gds])
  let gm_cascode = @m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gm] + @m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gmbs]
  let rss = ro_cascode + ro_sink + gm_cascode*ro_cascode*ro_sink
  wrdata cmrr_op_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n) gm1 gm2 rd1 rd2 rss
  ac lin 1 1 1
  wrdata cmrr_cm_dc_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  ac lin 1 1e6 1e6
  wrdata cmrr_cm_1mhz_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  alterparam ac_sig = 0.5
  alterparam ac_rep = -0.5
  reset
  ac lin 1 1 1
  wrdata cmrr_dm_dc_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  ac lin 1 1e6 1e6
  wrdata cmrr_dm_1mhz_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
end
.endc
.end
