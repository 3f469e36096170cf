coswake gain1 tail: RSS and pair gm over the common-mode points of the cmrr bench
.include $ROOT/benches/detector_supply.sp

* Reads gain1's devices, so it runs on the schematic only (signoff sim --schematic):
* an extracted gain1 has other device names. The points are those of the cmrr bench.
.control
set num_threads=1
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
set rss_lowest = 1e30
set gm_lowest = 1
foreach index 0 1 2 3 4
  let target = $level - 0.05 + $index*($top - $level + 0.05)/4
  let supply_shift = (target - $level)/$follower
  alterparam shift = $&supply_shift
  reset
  op
  let detector = (v(det_sig) + v(det_rep))/2
  let gm1 = @m.xgain1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm2 = @m.xgain1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let ro_cascode = 1/@m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gds]
  let ro_sink = 1/(@m.xgain1.xm4.msky130_fd_pr__nfet_01v8[gds] + @m.xgain1.xm5.msky130_fd_pr__nfet_01v8[gds])
  let gm_cascode = @m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gm] + @m.xgain1.xm3.msky130_fd_pr__nfet_01v8[gmbs]
  let rss = ro_cascode + ro_sink + gm_cascode*ro_cascode*ro_sink
  let rss_mohm = rss/1e6
  let gm1_us = gm1*1e6
  let gm2_us = gm2*1e6
  let tail_v = v(xgain1.tail)
  let sink_v = v(xgain1.sink)
  echo "point $index: detector level $&detector V, tail $&tail_v V, sink $&sink_v V, RSS $&rss_mohm Mohm, gm $&gm1_us and $&gm2_us uS"
  if rss < $rss_lowest
    set rss_lowest = "$&rss"
  end
  if gm1 < $gm_lowest
    set gm_lowest = "$&gm1"
  end
  if gm2 < $gm_lowest
    set gm_lowest = "$&gm2"
  end
end
let rss_min_mohm = $rss_lowest/1e6
let gm_min_us = $gm_lowest*1e6
print rss_min_mohm gm_min_us
.endc
.end
