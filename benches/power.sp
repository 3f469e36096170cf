coswake power: idle supply power with the bias current
.include $ROOT/cells/coswake.sp
.include $ROOT/benches/fixture.sp

* port terminated, no carrier
rport port 0 50

.save v(dout) i(vdd) v(vdd)

.control
set num_threads=1
tran 10n 20u
meas tran supply_a avg i(vdd) from=10u to=20u
meas tran supply_v avg v(vdd) from=10u to=20u
let supply_uw = -supply_a*supply_v*1e6
print supply_uw
.endc
.end
