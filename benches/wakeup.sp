umbra-gainlaw wake-up from power-down at x = 6 and at x = 9
.include $ROOT/spice/core.sp
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

.control
set num_threads=1
set filetype=ascii
tran 10n 22u 0 20n
let iout = i(vmout)
let pd = v(npd)
write wakeup.raw iout pd
alter ictl_src dc = 90u
tran 10n 22u 0 20n
let iout = i(vmout)
let pd = v(npd)
write wakeup9.raw iout pd
.endc
.end
