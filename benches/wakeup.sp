umbra-gainlaw wake-up after long and short power-downs, and power-down entry, at x = 6 (x = 4.4 and 9 by ictl)
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32 long=1
.include $ROOT/benches/fixture.inc

* long power-down until 1 us, then pulses of 0.1, 0.5, 1 and 10 us during operation, each release
* followed by 20 us, so that a slow release is measured rather than cut off
vpd npd 0 pwl(0 {vdd*long} 1u {vdd*long} 1.01u 0
+ 21u 0 21.01u {vdd} 21.1u {vdd} 21.11u 0
+ 41.1u 0 41.11u {vdd} 41.6u {vdd} 41.61u 0
+ 61.6u 0 61.61u {vdd} 62.6u {vdd} 62.61u 0
+ 82.6u 0 82.61u {vdd} 92.6u {vdd} 92.61u 0)

* klu, about a third off the transient time, moved the settling time by 0.007 us at ss_hot, 3.6 v
.options klu

* the reference run keeps pd low from the operating point, as the transfer bench does
.control
set num_threads=1
set filetype=ascii
alterparam long = 0
reset
save i(vmout) i(vmctl)
tran 10n 3u 0 20n
let iout = i(vmout)
let ictl = i(vmctl)
write wakeup_ref.raw iout ictl
alterparam long = 1
reset
save i(vmout) v(npd)
tran 10n 112.7u 0 20n
let iout = i(vmout)
let pd = v(npd)
write wakeup.raw iout pd
.endc
.end
