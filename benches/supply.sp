umbra-gainlaw supply current at x = 9
.include $ROOT/spice/gainlaw.sp
.param ictl=90u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* i(vdd) is the macro's own current, the load's copy draws from vcopy
.control
set num_threads=1
tran 20n 6u
let ivdd = -i(vdd)
let iload = i(vmout)
let icopy = i(vmcopy)
meas tran idd avg ivdd from=4u to=6u
meas tran iout avg iload from=4u to=6u
meas tran icp avg icopy from=4u to=6u
let idd_ua = idd * 1e6
let iout_ua = iout * 1e6
let icopy_ua = icp * 1e6
print idd_ua iout_ua icopy_ua
.endc
.end
