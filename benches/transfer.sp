umbra-gainlaw transfer law, x from 3.2 to 9.04, trim at mid-code
.include $ROOT/spice/gainlaw.sp
.param ictl=32u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the ramp adds to ictl_src, x from 3.2 to 9.04 over 20 ms. its corners at x = 3.241, 4.401
* and 9 put a point just inside each end of the spans that the post reads, because the error
* is steep at the low ends and 50 us steps are 0.015 apart in x
iramp_src 0 nctl pwl(0 0 0.1m 0 0.24041096m 0.41u 4.2130137m 12.01u 19.9630137m 58u 20.1m 58.4u)

* the sweep is a quasi-static ramp, because a dc sweep under the kit's compatibility mode
* falls back to gmin stepping at every point. the ramp lags the static transfer in
* proportion to its speed, most at x = 4.4 and ss_hot, so 20 ms is about the shortest that
* stays within 0.01 dB of static points at every x; 50 us steps add under 0.001 dB
* (design notes, benches and simulator)
* klu solves the macro's matrix about a quarter faster than sparse, with the same figures to
* 1e-6 dB on a mismatch sample (design notes, benches and simulator)
.options klu

.control
set num_threads=1
set filetype=ascii
save i(vmctl) i(vmout)
tran 10u 20.1m 0 50u
let ictl = i(vmctl)
let iout = i(vmout)
write transfer.raw ictl iout
.endc
.end
