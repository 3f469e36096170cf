coswake offset: decision point before and after trim, held code, trim step
.include $ROOT/cells/coswake.sp
.include $ROOT/benches/fixture.sp

* port terminated, no carrier
rport port 0 50

.save v(dout) v(xrx.det_sig) v(xrx.det_rep)

* Plain run at the code given above: the decision point from vtest swept both
* ways. The sign-off bench (coswake.bench offset) runs the trim search and the
* held code with a 1 mV sweep up over the whole span and these 50 uV sweeps over
* a few mV around its trip only.
.control
set num_threads=1
dc vtest -25m 25m 50u
meas dc rise when v(dout)={vdd/2} rise=1
dc vtest 25m -25m -50u
meas dc fall when v(dout)={vdd/2} fall=1
.endc
.end
