umbra-gainlaw supply current in power-down, with the pin currents beside it
.include $ROOT/spice/gainlaw.sp
.param ictl=90u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc {vdd}

* the receiver's sources stay on, so the pins' currents are what they draw through the macro
.control
set num_threads=1
tran 20n 6u
let ivdd = -i(vdd)
let iiref = i(vmref)
let iictl = i(vmctl)
meas tran idd avg ivdd from=4u to=6u
meas tran iref_avg avg iiref from=4u to=6u
meas tran ictl_avg avg iictl from=4u to=6u
let idd_ua = idd * 1e6
let iref_pin_ua = iref_avg * 1e6
let ictl_pin_ua = ictl_avg * 1e6
print idd_ua iref_pin_ua ictl_pin_ua
.endc
.end
