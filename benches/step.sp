umbra-gainlaw small control steps at x = 4.4 and x = 9
.include $ROOT/spice/gainlaw.sp
.param ictl=43u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* a step of 1 uA (x up by 0.1) with a 100 ns edge at 10 us
istep_src 0 nctl pwl(0 0 10u 0 10.1u 1u)

.control
set num_threads=1
set filetype=ascii
tran 10n 22u 0 20n
let iout = i(vmout)
let tstep = time * 0 + 10u
write step_low.raw iout tstep
alter ictl_src dc = 89u
tran 10n 22u 0 20n
let iout = i(vmout)
let tstep = time * 0 + 10u
write step_high.raw iout tstep
.endc
.end
