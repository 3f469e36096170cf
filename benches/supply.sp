coswake supply: 10 mV supply step and ripple with no carrier
.include $ROOT/cells/coswake.sp
.include $ROOT/benches/fixture.sp

* port terminated through vport, which carries a carrier only in make supply-carrier
vport source 0 dc 0
rport source port 50

.save v(dout) v(xrx.det_sig) v(xrx.det_rep) v(vdd)

* Plain run at the code given above: the supply steps down by 10 mV at 1 us with a
* 10 ns edge. The sign-off bench (coswake.bench supply) first trims at 27 C and
* 1.8 V, then runs the step and the ripple at the corner with the code held.
.control
set num_threads=1
op
let top = v(vdd)
let low = top - 0.01
alter @vdd[pwl] = [ 0 $&top 1u $&top 1.01u $&low 20u $&low ]
tran 20n 20u
let difference = v(xrx.det_sig) - v(xrx.det_rep)
meas tran before find difference at=1u
meas tran highest max difference from=1u
meas tran lowest min difference from=1u
.endc
.end
