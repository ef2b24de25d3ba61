model noise: output current noise density at one control point
.include $ROOT/spice/gainlaw.sp
.param ictl=44u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the output current as a voltage, one ohm per ampere, for .noise; the input is the control source
hout nnoise 0 vmout 1

* sparse solver, because klu returns wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
alter @ictl_src[acmag] = 1
noise v(nnoise) ictl_src dec 10 1k 1meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
