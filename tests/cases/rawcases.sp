raw cases for the reader, run by the model tests in a temporary folder: a known exponential current and a known noise density
* the current through vm is 100 uA e^(x-9) raised by exactly 1 dB, for x = v(x) from 4.4 to 9
vx x 0 dc 4.4
bout 0 nout i=112.2018454u*exp(v(x)-9)
vm nout 0 0
* 1 k ohm at 300.15 k has 4.07 nV/rthz of thermal noise
.temp 27
vin in 0 dc 0 ac 1
r1 in nn 1k
r2 nn 0 1meg
.control
set filetype=ascii
dc vx 4.4 9 0.1
let ictl = v(x) * 10u
let iout = i(vm)
write exponential.raw ictl iout
noise v(nn) vin dec 5 10k 100k
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
