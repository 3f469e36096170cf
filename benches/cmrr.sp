coswake cmrr: first-stage CMRR with both drives through the gate-bias networks
.include $ROOT/benches/detector_supply.sp

* The common-mode drive is the detector pair's own supply (vdet), which reaches both
* gates through the gate supply filter and the two Rg, as a supply change does. Its DC
* shift sets the detectors' output level. The differential drive is vtest in series
* with the choke, which moves rf_in against rf_bias. Both drives carry some of the
* other mode, so coswake.post cmrr solves the two for gain1's own ADM and ACM-DM from
* the phasors at its inputs and outputs. No device is probed, only nets.

* Five points from 50 mV below the no-signal detector level to 300 mV above it (or
* vdd - 0.15 V), each driven in common mode and differentially at 1 Hz and 1 MHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  let supply_shift = (target - $level)/$follower
  alterparam shift = $&supply_shift
  alterparam ac_cm = 1
  alterparam vtest_ac = 0
  reset
  op
  wrdata cmrr_op_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  ac lin 1 1 1
  wrdata cmrr_cm_dc_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  ac lin 1 1e6 1e6
  wrdata cmrr_cm_1mhz_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  alterparam ac_cm = 0
  alterparam vtest_ac = 1
  reset
  ac lin 1 1 1
  wrdata cmrr_dm_dc_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
  ac lin 1 1e6 1e6
  wrdata cmrr_dm_1mhz_{$index}.txt v(det_sig) v(det_rep) v(g1p) v(g1n)
end
.endc
.end
