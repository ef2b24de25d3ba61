model leakage: supply and output current in power-down at x = 9
.include $ROOT/spice/gainlaw.sp
.param ictl=90u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc {vdd}

.control
set num_threads=1
set filetype=ascii
tran 0.1u 20u
let idd = -i(vdd)
let iout = i(vmout)
let last = length(idd) - 1
let idd_pd = idd[last]
let iout_pd = iout[last]
print idd_pd iout_pd
.endc
.end
