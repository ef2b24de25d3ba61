umbra-gainlaw transfer law, x from 3.2 to 9.04, trim at mid-code
.include $ROOT/spice/gainlaw.sp
.param ictl=32u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the ramp adds to ictl_src, x from 3.2 to 9.04 over 40 ms
iramp_src 0 nctl pwl(0 0 0.1m 0 40.1m 58.4u)

* the sweep is a quasi-static ramp of 40 ms, because a dc sweep under the kit's
* compatibility mode falls back to gmin stepping at every point (see design notes)
.control
set num_threads=1
set filetype=ascii
tran 4u 40.1m 0 20u
let ictl = i(vmctl)
let iout = i(vmout)
write transfer.raw ictl iout
.endc
.end
