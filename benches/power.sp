coswake power: idle supply power with the bias current
.include $ROOT/cells/coswake.sp
.include $ROOT/benches/fixture.sp

* port terminated, no carrier
rport port 0 50

.save v(dout) i(vdd) v(vdd)

* Run at code 38, the trim code of nominal devices at tt (37 to 39 at the other
* corners), so the decision point sits about 2 mV above idle and dout idles low as
* it does in use. At code 32 the point lies at idle, inside the hysteresis, where
* the comparator may settle high and its output stage then draws 0.46 uA less.
.control
set num_threads=1
alterparam code = 38
reset
tran 10n 20u
meas tran supply_a avg i(vdd) from=10u to=20u
meas tran supply_v avg v(vdd) from=10u to=20u
let supply_uw = -supply_a*supply_v*1e6
print supply_uw
.endc
.end
