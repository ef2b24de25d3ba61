umbra-gainlaw control-to-output bandwidth at x = 6
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0
iac_src 0 nctl dc 0 ac 1u

.control
set num_threads=1
ac dec 20 100 100meg
let gain = abs(i(vmout))
let level = gain[0] / sqrt(2)
meas ac f3db when gain = $&level fall = 1
let f3db_khz = f3db / 1000
print f3db_khz
.endc
.end
