coswake comparator_alone: comparator alone, hysteresis at its own input
.include $ROOT/cells/cw_bias.sp
.include $ROOT/cells/cw_gain2.sp

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xbias vdd vss ibias vbn vbnc cw_bias

* gain2 is the source, so the inputs sit at its output level behind its loads.
* Its own inputs are held at gain1's output level through gain1's load value, and
* vdiff ramps their difference up and back down over 6 mV, about 40 mV at the
* comparator, in 3.2 ms each way. Near a trip the latch regenerates slowly, so the
* ramp is slow: at tt, 0.2 ms a way read the width 9% wider and 12.8 ms 0.4% narrower.
vlevel vdd level dc 0.3
vdiff split 0 pwl(0 -6m 10u -6m 3210u 6m 6410u -6m)
eplus drive_p level split 0 0.5
eminus level drive_n split 0 0.5
xrinp drive_p g1p vss sky130_fd_pr__res_high_po w=0.35 l=300
xrinn drive_n g1n vss sky130_fd_pr__res_high_po w=0.35 l=300
xgain2 vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2

* cell under test, dout loaded by one kit inverter
xdut vdd vss g2p g2n dout vbn cw_comparator
xload dout vss vss vdd vdd dout_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(g2p) v(g2n) v(dout)

* A slow ramp and not a DC sweep: with the kit's HSPICE compatibility mode, ngspice
* restarts many DC sweep points from gmin stepping, which drops the latch's state
* inside the hysteresis band. The ramp starts far outside the band, so the operating
* point has one solution.
.control
set num_threads=1
tran 0.2u 6410u
let input = v(g2p) - v(g2n)
let half = v(vdd)[0]/2
set half = "$&half"
meas tran rise_v find input when v(dout)=$half rise=1
meas tran fall_v find input when v(dout)=$half fall=1
let rise_mv = rise_v*1e3
let fall_mv = fall_v*1e3
let hysteresis_mv = (rise_v - fall_v)*1e3
print rise_mv fall_mv hysteresis_mv
.endc
.end
