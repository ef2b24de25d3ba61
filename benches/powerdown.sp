umbra-gainlaw supply current in power-down
.include $ROOT/spice/gainlaw.sp
.param ictl=90u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc {vdd}

.control
set num_threads=1
tran 20n 6u
let ivdd = -i(vdd)
meas tran idd avg ivdd from=4u to=6u
let idd_ua = idd * 1e6
print idd_ua
.endc
.end
