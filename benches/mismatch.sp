umbra-gainlaw mismatch sample, one-point trim at x = 4.4, then the transfer sweep
.include $ROOT/spice/core.sp
.include $ROOT/spice/gainlaw.sp
.param ictl=44u code=0
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the ramp adds to ictl_src, x from 3.2 to 9.04 over 40 ms
iramp_src 0 nctl pwl(0 0 0.1m 0 40.1m 58.4u)

.control
set num_threads=1
set filetype=ascii

* binary search for the largest code that keeps Iout at or above the centred
* polynomial at x = 4.4 (0.42 dB under the ideal); a higher code lowers Iout
let target_db = -0.42

* made before the first analysis so that they outlive each operating-point plot
let error_db = 0
let error_low = 0
let error_high = 0
let trial = 0
let code = 0
let step = 32
while step >= 1
  let trial = code + step
  alterparam code = $&trial
  reset
  op
  let error_db = 20 * log10(i(vmout) / (100u * exp(i(vmctl) / 10u - 9)))
  if error_db >= target_db
    let code = trial
  end
  let step = floor(step / 2)
end

* code or code + 1, whichever lands nearer the target
alterparam code = $&code
reset
op
let error_low = abs(20 * log10(i(vmout) / (100u * exp(i(vmctl) / 10u - 9))) - target_db)
if code < 63
  let trial = code + 1
  alterparam code = $&trial
  reset
  op
  let error_high = abs(20 * log10(i(vmout) / (100u * exp(i(vmctl) / 10u - 9))) - target_db)
  if error_high < error_low
    let code = trial
  end
end
alterparam code = $&code
reset
echo "trim_code = $&code"

alter ictl_src dc = 32u
tran 4u 40.1m 0 20u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch.raw ictl iout

* the 27 C code held at both ends of the temperature range
option temp=125
tran 4u 40.1m 0 20u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch_hot.raw ictl iout
option temp=-40
tran 4u 40.1m 0 20u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch_cold.raw ictl iout
.endc
.end
