model macro: the transistor transfer on the same ramp as the block run, trim at mid-code
.include $ROOT/spice/gainlaw.sp
.param ictl=42u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0
iramp_src 0 nctl pwl(0 0 0.1m 0 33.7m 49u)

.control
set num_threads=1
set filetype=ascii
save i(vmctl) i(vmout)
tran 20u 33.7m 0 40u
let ictl = i(vmctl)
let iout = i(vmout)
write macro.raw ictl iout
.endc
.end
