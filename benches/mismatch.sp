umbra-gainlaw mismatch sample, one-point trim at x = 4.4, then the transfer sweep
.include $ROOT/spice/gainlaw.sp
.param ictl=44u code=0
.csparam vdd_now={vdd}
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the ramp adds to ictl_src, x from 3.2 to 9.04 over 20 ms, as in the transfer bench, whose
* comment gives the length
iramp_src 0 nctl pwl(0 0 0.1m 0 0.24041096m 0.41u 4.2130137m 12.01u 19.9630137m 58u 20.1m 58.4u)

* klu solves the macro's matrix about a quarter faster than sparse, with the same figures to
* 1e-6 dB on a mismatch sample (design notes, benches and simulator)
.options klu

.control
set num_threads=1
set filetype=ascii
save i(vmctl) i(vmout)

* trim search at x = 4.4: one transient steps the trim pins through every code,
* then the code nearest the design's own error there at tt, mid-code and no
* mismatch (0.15 dB under the ideal, transfer bench on the extracted core) is
* kept, so that typical selects mid-code, the code of every corner run. the
* search needs no monotonic dac. a transient, because an operating point of
* the macro needs gmin stepping every time (about 5 s) and sits 56 nA of Iout
* away from the state that the transient settles in. gainlaw/post.py holds the
* same target (TRIM_TARGET_DB) to judge the chosen code's miss.
let target_db = -0.15
let hold = 8u
let first = 40u
let edge = 0.1u

* made before the first analysis so that they outlive each plot
let trim_codes = vector(64)
let trim_iout = vector(64)
let trim_ictl = vector(64)
let trim_miss = vector(64)
let code = 1
let best = 0
let level = 0
let t_on = 0
let t_end = 0
let t_sample = 0

* pwl lists for the six pins, code 0 until the first sample
set p0 = ( 0 0 $&first 0 )
set p1 = ( 0 0 $&first 0 )
set p2 = ( 0 0 $&first 0 )
set p3 = ( 0 0 $&first 0 )
set p4 = ( 0 0 $&first 0 )
set p5 = ( 0 0 $&first 0 )
while code < 64
  let t_on = first + (code - 1) * hold + edge
  let t_end = first + code * hold
  let level = vdd_now * (floor(code/1) - 2*floor(code/2))
  set p0 = ( $p0 $&t_on $&level $&t_end $&level )
  let level = vdd_now * (floor(code/2) - 2*floor(code/4))
  set p1 = ( $p1 $&t_on $&level $&t_end $&level )
  let level = vdd_now * (floor(code/4) - 2*floor(code/8))
  set p2 = ( $p2 $&t_on $&level $&t_end $&level )
  let level = vdd_now * (floor(code/8) - 2*floor(code/16))
  set p3 = ( $p3 $&t_on $&level $&t_end $&level )
  let level = vdd_now * (floor(code/16) - 2*floor(code/32))
  set p4 = ( $p4 $&t_on $&level $&t_end $&level )
  let level = vdd_now * (floor(code/32) - 2*floor(code/64))
  set p5 = ( $p5 $&t_on $&level $&t_end $&level )
  let code = code + 1
end
alter @vtrim0[pwl] = [ $p0 ]
alter @vtrim1[pwl] = [ $p1 ]
alter @vtrim2[pwl] = [ $p2 ]
alter @vtrim3[pwl] = [ $p3 ]
alter @vtrim4[pwl] = [ $p4 ]
alter @vtrim5[pwl] = [ $p5 ]

* the ramp is held off through the search
alter @iramp_src[pwl] = [ 0 0 1 0 ]
tran 0.1u $&t_end 0 0.5u
let code = 0
while code < 64
  let t_sample = first + code * hold - 0.05u
  meas tran iout_at find i(vmout) at=$&t_sample
  meas tran ictl_at find i(vmctl) at=$&t_sample
  let trim_iout[code] = iout_at
  let trim_ictl[code] = ictl_at
  let trim_miss[code] = abs(20 * log10(abs(iout_at) / (100u * exp(ictl_at / 10u - 9)) + 1e-30) - target_db)
  if trim_miss[code] < trim_miss[best]
    let best = code
  end
  let code = code + 1
end
setplot const
write trim.raw trim_codes trim_ictl trim_iout
echo "trim_code = $&best"

* the chosen code held from here on
let level = vdd_now * (floor(best/1) - 2*floor(best/2))
alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
alter vtrim0 dc = $&level
let level = vdd_now * (floor(best/2) - 2*floor(best/4))
alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
alter vtrim1 dc = $&level
let level = vdd_now * (floor(best/4) - 2*floor(best/8))
alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
alter vtrim2 dc = $&level
let level = vdd_now * (floor(best/8) - 2*floor(best/16))
alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
alter vtrim3 dc = $&level
let level = vdd_now * (floor(best/16) - 2*floor(best/32))
alter @vtrim4[pwl] = [ 0 $&level 1 $&level ]
alter vtrim4 dc = $&level
let level = vdd_now * (floor(best/32) - 2*floor(best/64))
alter @vtrim5[pwl] = [ 0 $&level 1 $&level ]
alter vtrim5 dc = $&level

alter @iramp_src[pwl] = [ 0 0 0.1m 0 0.24041096m 0.41u 4.2130137m 12.01u 19.9630137m 58u 20.1m 58.4u ]
alter ictl_src dc = 32u
tran 10u 20.1m 0 50u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch.raw ictl iout

* the 27 C code held at both ends of the temperature range
option temp=125
tran 10u 20.1m 0 50u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch_hot.raw ictl iout
option temp=-40
tran 10u 20.1m 0 50u
let ictl = i(vmctl)
let iout = i(vmout)
write mismatch_cold.raw ictl iout
.endc
.end
